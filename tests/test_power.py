import importlib.util
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "doc" / "power.py"
spec = importlib.util.spec_from_file_location("power", SOURCE)
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

MOS = "ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0"

EXTRACTED = {
    # delay line
    f"X6 t6 t5 vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X40 vdd xstage3_cnode vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X5 xstage1_bottom2 trim2 t1 vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X11 t4 vmirror xstage4_mirror_node vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X70 tail t8 vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X73 t3 t2 xstage2_section_p vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X74 xstage2_section_p trim3b vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X75 trim3b trim3 vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X71 vdd vmirror vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    f"X72 xbias_sink xbias_top vdd vdd sg13_lv_pmos {MOS}": "delay_line",
    "X515 xbias_reflected vdd vss rhigh l=18.5u w=0.5u b=15 ps=0.18u": "delay_line",
    # tap buffers
    f"X0 vdd t5 xbuffer5_mid vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X80 e4 xbuffer4_mid vdd vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X4 vdd disable0 xbuffer4_xboost0_inner vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X18 e2_boost1 xbuffer2_mid xbuffer2_xboost1_inner vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X17 e5_boost1 drive1 vdd vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X81 disable1 drive1 vdd vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X82 xbuffer3_sense t3 vdd vdd sg13_lv_pmos {MOS}": "tap_buffers",
    f"X83 vdd xbuffer3_sense xbuffer3_drive vdd sg13_lv_pmos {MOS}": "tap_buffers",
    # stacks
    f"X1 xnor7_mid e8 vdd vdd sg13_lv_pmos {MOS}": "stacks",
    f"X20 pad e5 xnor5_mid vdd sg13_lv_pmos {MOS}": "stacks",
    f"X12 xnor5_boost1_mid e5_boost1 pad vdd sg13_lv_pmos {MOS}": "stacks",
    # left on vdd
    "Cw30 disable0 vdd 3.1658e-15": None,
    "X8 t1 xstage1_bottom0 cap_cmim l=3.72u w=3.72u": None,
    f"X3 vss e7 xnand6_mid vss sg13_lv_nmos {MOS}": None,
}

SCHEMATIC = {
    "xstage1 t0 t1 vctrl vmirror trim0 trim1 trim2 trim3 trim3b vdd vss sci_stage": "delay_line",
    "xdummy t8 tail trim3 trim3b vdd vss sci_stage_input": "delay_line",
    "xinvert3 trim3 trim3b vdd vss drive_inverter": "delay_line",
    "xbias vctrl vmirror vdd vss mirror_bias": "delay_line",
    "xinvert0 drive0 disable0 vdd vss drive_inverter": "tap_buffers",
    "xbuffer5 t5 e5 e5_boost0 e5_boost1 drive0 drive1 vdd vss tap_buffer5": "tap_buffers",
    "xnand4 e4 e5 e4_boost0 e5_boost0 e4_boost1 e5_boost1 pad vdd vss comb_nand_95": "stacks",
    "xnor7 e7 e8 e7_boost0 e8_boost0 e7_boost1 e8_boost1 pad vdd vss comb_nor_09": "stacks",
}

UNPLACED = [
    f"X90 vdd vss vdd vdd sg13_lv_pmos {MOS}",
    f"X91 net_12 t3 vdd vdd sg13_lv_pmos {MOS}",
    f"X92 t3 xbuffer3_mid e3 vdd sg13_lv_pmos {MOS}",
    f"X93 pad e5 xbuffer5_mid vdd sg13_lv_pmos {MOS}",
    "xspare t3 vdd vss spare_cell",
]


@pytest.mark.parametrize("line, part", list(EXTRACTED.items()) + list(SCHEMATIC.items()))
def test_device_goes_to_its_part(line, part):
    assert power.group_of(line) == part


@pytest.mark.parametrize("line", UNPLACED)
def test_device_of_no_part_is_refused(line):
    with pytest.raises(power.Unplaced, match=line.split()[0]):
        power.group_of(line)


def core(*lines):
    return "\n".join([".subckt pulse_core t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd vss", *lines,
                      ".ends pulse_core", ".subckt other a vdd", "xp a a vdd vdd sg13_lv_pmos", ".ends"])


def test_split_copy_moves_only_the_placed_supply_pins():
    lines = [line for line in EXTRACTED if not line.startswith("X6 ")] + ["X6 t6 t5 vdd", "+ vdd sg13_lv_pmos w=4.71u"]
    copy, taken = power.split_core(core(*lines))
    body = copy.splitlines()
    assert body[0] == ".subckt pulse_core_split t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd vss"
    assert body[-1] == ".ends pulse_core_split"
    assert [line for line in body if line.startswith("v")] == [
        "vdelay_line vdd supply_delay_line 0", "vtap_buffers vdd supply_tap_buffers 0", "vstacks vdd supply_stacks 0"]
    assert taken == {"delay_line": 11, "tap_buffers": 8, "stacks": 3}
    assert "X6 t6 t5 supply_delay_line supply_delay_line sg13_lv_pmos w=4.71u" in body
    assert f"X0 supply_tap_buffers t5 xbuffer5_mid supply_tap_buffers sg13_lv_pmos {MOS}" in body
    assert "Cw30 disable0 vdd 3.1658e-15" in body
    assert "xp a a vdd vdd sg13_lv_pmos" not in body


def test_split_of_the_schematic_core():
    copy, taken = power.split_core(core(*SCHEMATIC))
    assert taken == {"delay_line": 4, "tap_buffers": 2, "stacks": 2}
    assert "xbias vctrl vmirror supply_delay_line vss mirror_bias" in copy.splitlines()


def test_split_refuses_a_device_of_no_part():
    with pytest.raises(power.Unplaced, match="X91"):
        power.split_core(core(*SCHEMATIC, UNPLACED[1]))


def test_split_needs_one_core():
    with pytest.raises(power.Unplaced, match="0 subcircuits"):
        power.split_core(".subckt other a vdd\n.ends")
