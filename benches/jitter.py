import math
import re
import sys

import numpy

from revel import burst, figures, ngspice, spectrum

LOW, HIGH = "1k", "20G"

# path to the envelope centre on a rising clock edge: probe node in the whole IP, its edge, and the
# testbench that holds the stage's input at its trip point with the stage's real load. The centre
# cell conducts from the rise of e4 to the fall of e5; the path to e5 is the longer and is taken.
# The segments' own channel noise moves the burst's amplitude, not its timing, and is not counted.
# Noise on vmirror from mirror_bias is not counted either.
STAGES = [
    ("clock_input", "xdut.xclock.mid", False,
     "xstage in out vdd 0 clock_rx_input\nxload out next vdd 0 clock_rx_output"),
    ("clock_output", "xdut.t0", True,
     "xstage in out vdd 0 clock_rx_output\n{load_t0}"),
] + [
    (f"stage{index}", f"xdut.xcore.t{index}", index % 2 == 0,
     f"xstage in out vctrl vmirror trim0 trim1 trim2 vdd 0 sci_stage\n{{load_t{index}}}")
    for index in range(1, 6)
] + [
    ("buffer5_first", "xdut.xcore.xbuffer5.mid", True,
     "xstage in out vdd 0 tap_buffer_down_first\nxload out edge vdd 0 tap_buffer_down_second\n{load_e5_edge}"),
    ("buffer5_second", "xdut.xcore.e5", False,
     "xstage in out vdd 0 tap_buffer_down_second\n{load_e5_out}"),
]

# e5 drives the late gate of the centre pull-down stack and the early gate of the next pull-up stack
E5_LOAD = """xcentre vdd {node} pad vdd 0 comb_nand_95
xnext {node} vdd pad vdd 0 comb_nor_64
xroute {node} 0 cparasitic c={route}"""

# a tap drives the next stage and its buffer: up for even taps, down for odd taps
TAP_LOAD = """xnext out next vctrl vmirror trim0 trim1 trim2 vdd 0 sci_stage
xbuffer out edge vdd 0 tap_buffer_{kind}"""


def tap_load(index, netlist):
    load = TAP_LOAD.format(kind="up" if index % 2 == 0 else "down")
    if index:
        load += f"\nxwire out 0 cparasitic c={wire(netlist, f't{index}')}"
    return load


def wire(netlist, net):
    """Estimated wire capacitance on a net of pulse_core, as its netlist gives it."""
    text = netlist.read_text()
    core = re.search(r"(?ims)^\.subckt pulse_core\b.*?^\.ends", text)
    if not core:
        raise ngspice.SimulationError("pulse_core is not in the cell netlist")
    found = re.findall(rf"(?im)^x\S*\s+{net}\s+(?:vss|0)\s+cparasitic\s+c=(\S+)", core[0])
    if not found:
        raise ngspice.SimulationError(f"no wire load on {net} in pulse_core")
    return found[0]


def common(code, vctrl, vdd):
    trims = " ".join(f"vtrim{bit} trim{bit} 0 {value * vdd:.4f}\n" for bit, value in enumerate(burst.bits(code)))
    return (f"vsupply vdd 0 {{vdd}}\nvcontrol vctrl 0 {vctrl:.4f}\n{trims}vpad pad 0 {vdd / 2:.4f}\n"
            "xbias vctrl vmirror vdd 0 mirror_bias\n")


def stage_noise(runner, name, circuit, code, vctrl):
    """Integrated output noise of one stage with its input held where its output crosses vdd/2."""
    vdd = runner.vdd
    run = runner.name(f"noise_{name}")
    body = f"""
{common(code, vctrl, vdd)}
vin in 0 dc {vdd / 2:.4f} ac 1
{circuit}
.control
set num_threads=1
dc vin 0 {vdd:.4f} 0.0005
meas dc trip when v(out)={vdd / 2:.5f}
alter vin dc=$&trip
noise v(out) vin dec 20 {LOW} {HIGH}
print trip
setplot noise2
print onoise_total
.endc
"""
    output = ngspice.run(ngspice.deck(f"revel noise {run}", body, runner.header, runner.netlist, top=False), runner.folder, run)
    return ngspice.measures(output, ["onoise_total"])["onoise_total"]


def control_noise(runner, code, vctrl):
    """Noise on vctrl from its 10 kohm source resistance and ctrl_filter, with the IP idle."""
    run = runner.name("noise_control")
    trims = "".join(f"vtrim{bit} trim{bit} 0 {value * runner.vdd:.4f}\n" for bit, value in enumerate(burst.bits(code)))
    body = f"""
vsupply vdd 0 {{vdd}}
vclock clk 0 {{vdd}}
{trims}vcontrol control_source 0 dc {vctrl:.4f} ac 1
rcontrol control_source vctrl 10k
vdrive0 drive0 0 0
vdrive1 drive1 0 0
xdut clk vctrl trim0 trim1 trim2 drive0 drive1 pad vdd 0 revel
rpad pad 0 1meg
.control
set num_threads=1
noise v(vctrl) vcontrol dec 20 {LOW} {HIGH}
setplot noise2
print onoise_total
.endc
"""
    output = ngspice.run(ngspice.deck(f"revel control noise {run}", body, runner.header, runner.netlist), runner.folder, run)
    return ngspice.measures(output, ["onoise_total"])["onoise_total"]


def slews(runner, code, vctrl):
    """Slope of every path node at its vdd/2 crossing on the measured edge, from one whole-IP run."""
    run = runner.name("slew")
    probes = [f"v({node})" for _, node, _, _ in STAGES]
    body = f"""
{burst.parameters(code, vctrl)}
.include {ngspice.ROOT / 'benches' / 'fixture.spice'}
.options method=gear reltol=1e-4
.tran 1p {burst.EDGE + 1.5e-9:.6g} 0 1p
.control
set num_threads=1
run
wrdata {run}.txt {' '.join(probes)}
.endc
"""
    ngspice.run(ngspice.deck(f"revel slew {run}", body, runner.header, runner.netlist), runner.folder, run)
    time, vectors = ngspice.read_columns(runner.folder / f"{run}.txt", len(probes))
    found = []
    for (name, _, rising, _), volts in zip(STAGES, vectors):
        moment = burst.crossing(time, volts, runner.vdd / 2, rising, burst.EDGE - 0.3e-9)
        index = numpy.searchsorted(time, moment)
        slope = (volts[index] - volts[index - 1]) / (time[index] - time[index - 1])
        found.append(abs(slope))
    return found


def sensitivity(runner, code, vctrl, step=0.01):
    """Shift of the envelope's end (tap t5) per volt of vctrl, from two seed runs."""
    table = runner.seed([code], (vctrl - step, vctrl + step))
    return abs(table[code, vctrl + step][2][5] - table[code, vctrl - step][2][5]) / (2 * step)


def channel_jitter(runner, channel, table, netlist):
    target = burst.target_delay(channel)
    choices = burst.candidates(table, target)
    inside = [choice for choice in choices if burst.CONTROL_RANGE[0] < choice[1] < burst.CONTROL_RANGE[1]]
    if choices:
        code, vctrl = (inside or choices)[0]
    else:
        code, vctrl = burst.nearest(table, target)
        print(f"channel {channel} is bracketed by no code; noise is taken at the nearest code {code}, vctrl {vctrl} V")
    loads = {f"load_t{index}": tap_load(index, netlist) for index in range(6)}
    for node in ("edge", "out"):
        loads[f"load_e5_{node}"] = E5_LOAD.format(node=node, route=wire(netlist, "e5"))
    terms = []
    for (name, _, _, circuit), slope in zip(STAGES, slews(runner, code, vctrl)):
        noise = stage_noise(runner, name, circuit.format(**loads), code, vctrl)
        terms.append((name, noise / slope))
    control = control_noise(runner, code, vctrl) * sensitivity(runner, code, vctrl)
    total = figures.jitter_sum([term for _, term in terms], control)
    for name, term in terms:
        print(f"ch{channel}_{name}_fs = {term * 1e15:.2f}")
    print(f"ch{channel}_vctrl_fs = {control * 1e15:.2f}")
    print(f"ch{channel}_jitter_ps = {total * 1e12:.4f}")
    print(f"ch{channel}_code = {code}")
    print(f"ch{channel}_vctrl = {vctrl:.3f}")
    return total


def main():
    runner = burst.Runner()
    table = runner.seed(range(8))
    results = [channel_jitter(runner, channel, table, runner.netlist) for channel in sorted(burst.CHANNELS_MHZ)]
    print(f"jitter_ps = {spectrum.worse(results[0], results[1], higher_is_worse=True) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
