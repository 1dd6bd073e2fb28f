# records the supply power of each block on channel 9 at tt, at the settled working point of burst_ch9
# usage: python3 doc/power.py RUN_FOLDER   (make power; RUN_FOLDER is burst_ch9/tt of a signoff run or sim)
import subprocess
import sys
import time
from pathlib import Path

import numpy

from revel import burst, figures, ngspice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweep  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "doc" / "data" / "power_ch9_tt.csv"
BLOCKS = ["clock_rx", "pulse_core", "pad_bias"]

# the IP's top with one supply source per block; ctrl_filter draws no supply current
SPLIT = """
.subckt revel_split clk vctrl trim0 trim1 trim2 drive0 drive1 pad vdd vss
vclock_rx vdd supply_clock_rx 0
vpulse_core vdd supply_pulse_core 0
vpad_bias vdd supply_pad_bias 0
xclock clk t0 supply_clock_rx vss clock_rx
xfilter vctrl vss ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 drive0 drive1 pad supply_pulse_core vss pulse_core
xbias pad supply_pad_bias vss pad_bias
.ends
"""


def split_burst(runner, code, vctrl, offset, rest):
    name = runner.name("power")
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace(" revel\n", " revel_split\n")
    if "revel_split" not in fixture:
        raise SystemExit("power: benches/fixture.spice no longer instantiates revel as xdut")
    probes = ["i(vsupply)"] + [f"i(v.xdut.v{block})" for block in BLOCKS]
    body = f"""
{burst.parameters(code, vctrl)}
{SPLIT}
{fixture}
{burst.fine_steps(burst.EDGE - 0.25e-9)}
.ic v(coupled)={rest + offset:.6f}
.options method=gear reltol=1e-4
.tran 1p {burst.STOP:.6g} 0 {burst.QUIET_STEP:.6g}
.control
set num_threads=1
run
wrdata {name}.txt {' '.join(probes)}
.endc
"""
    ngspice.run(ngspice.deck(f"revel power {name}", body, runner.header, runner.netlist), runner.folder, name)
    moments, currents = ngspice.read_columns(runner.folder / f"{name}.txt", len(probes))
    # the main source delivers negative current, and each block's source passes positive current into it
    powers = []
    for sign, current in zip([-1] + [1] * len(BLOCKS), currents):
        energy = sign * runner.vdd * numpy.trapezoid(current, moments)
        idle = sign * runner.vdd * current[moments > burst.STOP - 0.2e-9].mean()
        powers.append(figures.average_power(energy, idle, burst.STOP, burst.PERIOD))
    return powers


def main():
    folder = Path(sys.argv[1]).resolve()
    _, values = sweep.printed(folder)
    for key in ("code", "vctrl", "pad_offset_mv", "power_uw"):
        if key not in values:
            raise SystemExit(f"power: {folder / 'command.log'} printed no {key}")
    where = sweep.corner("tt")
    sweep.use_run(folder, where, ROOT / "build" / "curves" / "power")
    start = time.time()
    runner = burst.Runner()
    code, vctrl, offset = int(values["code"]), float(values["vctrl"]), float(values["pad_offset_mv"]) / 1e3

    # the pad's rest level comes from a first burst, as in the bench
    first = runner.burst(code, vctrl)
    total, *parts = split_burst(runner, code, vctrl, offset, first.rest)
    rest_of_ip = total - sum(parts)

    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
    run_commit = found.stdout.strip() if found.returncode == 0 else "unknown"
    lines = [
        "# supply power of each block, channel 9 at tt (1.2 V, 27 C), settled burst, one 62.4 MHz period",
        f"# made by `make power` (python3 doc/power.py {folder}) at commit {sweep.revision()}",
        f"# working point from that run (a checkout at commit {run_commit}): code {code}, vctrl {vctrl} V, pad offset {offset * 1e3:.2f} mV; "
        f"the bench printed power_uw {values['power_uw']}",
        "# whole IP with pulse_core extracted from its layout (capacitance) as in that run; "
        f"wall time {time.time() - start:.0f} s, one ngspice thread",
        "block,power_uw",
    ]
    lines += [f"{block},{power * 1e6:.2f}" for block, power in zip(BLOCKS, parts)]
    lines += [f"remainder,{rest_of_ip * 1e6:.2f}", f"total,{total * 1e6:.2f}"]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
