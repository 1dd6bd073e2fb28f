# records the supply power of each block on channel 9 at tt, at the settled working point of burst_ch9
# usage: python3 doc/power.py RUN_FOLDER [--run-commit COMMIT]
#        (make power; RUN_FOLDER is burst_ch9/tt of a signoff run or sim)
import argparse
import re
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
PARTS = ["delay_line", "tap_buffers", "stacks"]
SUPPLY = "vdd"
RAILS = ("vdd", "vss")
ROUNDING_UW = 0.01

# instance names of the schematic core
INSTANCES = {
    "delay_line": r"xstage\d+|xdummy|xbias|xinvert3",
    "tap_buffers": r"xbuffer\d+|xinvert[01]",
    "stacks": r"xnand\d+|xnor\d+",
}

# nets of the extracted core, where xbuffer5/mid becomes xbuffer5_mid; tail is the input replica's output,
# and trim3b switches the stages' fast sections
NETS = {
    "delay_line": r"t[1-8]|tail|vmirror|trim3b|(xstage\d+|xdummy|xbias)_.+",
    "tap_buffers": r"e\d+|e\d+_boost[01]|disable[01]|(xbuffer\d+|xinvert[01])_.+",
    "stacks": r"pad|(xnand\d+|xnor\d+)_.+",
}

RESISTORS = ("rhigh", "rppd", "rsil")
CAPACITORS = ("cap_cmim",)

# the IP's top with one supply source per block; ctrl_filter draws no supply current
SPLIT = """
.subckt revel_split clk vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd vss
vclock_rx vdd supply_clock_rx 0
vpulse_core vdd supply_pulse_core 0
vpad_bias vdd supply_pad_bias 0
xclock clk t0 supply_clock_rx vss clock_rx
xfilter vctrl vss ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad supply_pulse_core vss pulse_core_split
xbias pad supply_pad_bias vss pad_bias
.ends
"""


class Unplaced(ValueError):
    pass


def element(line):
    """Name, nodes and model of one element line; the model is None for a plain R, C, D or M line
    without one."""
    words = line.split(" $")[0].split()
    name, rest = words[0].lower(), [word.lower() for word in words[1:]]
    bare = [word for word in rest if "=" not in word]
    if name[0] == "x":
        return name, bare[:-1], bare[-1]
    if name[0] in "rcl":
        return name, bare[:2], None
    if name[0] == "d":
        return name, bare[:2], bare[2] if len(bare) > 2 else None
    if name[0] == "m":
        return name, bare[:4], bare[4] if len(bare) > 4 else None
    raise Unplaced(f"unknown element: {line}")


def terminals(name, nodes, model):
    """The nodes split into the channel (drain and source, or a resistor's ends) and the rest."""
    if name[0] == "m" or (model or "").endswith(("nmos", "pmos")):
        return [nodes[0], nodes[2]], [nodes[1], nodes[3]]
    return nodes[:2], nodes[2:]


def group_of(line):
    """Part of pulse_core that a line draws its supply for, or None when it stays on vdd: a line
    without vdd, or a capacitor. A device whose bulk alone is on vdd moves too, so that the charge
    of its well junctions counts with its part."""
    name, nodes, model = element(line)
    if SUPPLY not in nodes or name[0] == "c" or model in CAPACITORS:
        return None
    for part, pattern in INSTANCES.items():
        if re.fullmatch(pattern, name):
            return part
    if not (name[0] in "mrd" or model in RESISTORS or (model or "").endswith(("nmos", "pmos"))):
        raise Unplaced(f"not a device or an instance of a known block: {line}")

    # the channel's nets decide, and the gate and bulk only for a channel between the rails
    for tier in terminals(name, nodes, model):
        signals = [node for node in tier if node not in RAILS]
        if not signals:
            continue
        found = {part for node in signals for part, pattern in NETS.items() if re.fullmatch(pattern, node)}
        named = [node for node in signals if any(re.fullmatch(pattern, node) for pattern in NETS.values())]
        if len(named) < len(signals):
            unknown = ", ".join(node for node in signals if node not in named)
            raise Unplaced(f"net {unknown} belongs to no part: {line}")
        if len(found) > 1:
            raise Unplaced(f"nets of {' and '.join(sorted(found))} on one device: {line}")
        return found.pop()
    raise Unplaced(f"no net of a part: {line}")


def joined(lines):
    """Lines with their '+' continuations folded in."""
    folded = []
    for line in lines:
        if line.startswith("+") and folded:
            folded[-1] += " " + line[1:].strip()
        else:
            folded.append(line)
    return folded


def core_lines(netlist):
    """Header and body of the pulse_core subcircuit in a netlist."""
    lines = joined(netlist.splitlines())
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+pulse_core\s", line)]
    if len(starts) != 1:
        raise Unplaced(f"{len(starts)} subcircuits named pulse_core in the netlist")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[index]):
            return lines[starts[0]], lines[starts[0] + 1:index]
    raise Unplaced("pulse_core has no .ends")


def instance(line):
    """Whether a line is an instance of the schematic core, which names its part."""
    name = line.split()[0].lower()
    return any(re.fullmatch(pattern, name) for pattern in INSTANCES.values())


def split_core(netlist):
    """pulse_core_split, a copy of the netlist's pulse_core with one supply net per part, each fed
    from vdd through its own zero-volt source, and the lines that each part took."""
    header, body = core_lines(netlist)
    ports = header.split()[2:]
    if SUPPLY not in [port.lower() for port in ports]:
        raise Unplaced(f"pulse_core has no {SUPPLY} port: {header}")
    taken = {part: 0 for part in PARTS}
    copy = [f".subckt pulse_core_split {' '.join(ports)}"]
    copy += [f"v{part} {SUPPLY} supply_{part} 0" for part in PARTS]
    # capacitors to vdd stay on it: their charge over a whole period nets to zero
    for line in body:
        words = line.split()
        if not words or words[0][0] in "*.":
            copy.append(line)
            continue
        if any(word.lower() == f"supply_{part}" for part in PARTS for word in words):
            raise Unplaced(f"the core already has a net named like a part's supply: {line}")
        part = group_of(line)
        if part is None:
            copy.append(line)
            continue
        taken[part] += 1
        words = line.split(" $")[0].split()
        _, nodes, _ = element(line)
        copy.append(" ".join([words[0]] + [f"supply_{part}" if word.lower() == SUPPLY else word
                                           for word in words[1:len(nodes) + 1]] + words[len(nodes) + 1:]))
    copy.append(".ends pulse_core_split")
    return "\n".join(copy), taken


def revision():
    commit = sweep.revision()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "doc/power.py"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
    if changed.strip() and "uncommitted" not in commit:
        commit += " with uncommitted changes"
    return commit


def split_burst(runner, code, vctrl, offset, rest, core):
    name = runner.name("power")
    fixture = (ROOT / "benches" / "fixture.spice").read_text().replace(" revel\n", " revel_split\n")
    if "revel_split" not in fixture:
        raise SystemExit("power: benches/fixture.spice no longer instantiates revel as xdut")
    probes = (["i(vsupply)"] + [f"i(v.xdut.v{block})" for block in BLOCKS]
              + [f"i(v.xdut.xcore.v{part})" for part in PARTS])
    body = f"""
{burst.parameters(code, vctrl)}
{core}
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
    for sign, current in zip([-1] + [1] * (len(probes) - 1), currents):
        energy = sign * runner.vdd * numpy.trapezoid(current, moments)
        idle = sign * runner.vdd * current[moments > burst.STOP - 0.2e-9].mean()
        powers.append(figures.average_power(energy, idle, burst.STOP, burst.PERIOD))
    return powers


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/power.py")
    parser.add_argument("folder", type=Path, help="burst_ch9/tt folder of a signoff run or sim")
    parser.add_argument("--run-commit", help="commit of the checkout that made the run, when the folder lies outside it")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    _, values = sweep.printed(folder)
    for key in ("code", "vctrl", "pad_offset_mv", "power_uw"):
        if key not in values:
            raise SystemExit(f"power: {folder / 'command.log'} printed no {key}")
    where = sweep.corner("tt")
    sweep.use_run(folder, where, ROOT / "build" / "curves" / "power")
    start = time.time()
    runner = burst.Runner()
    code, vctrl, offset = int(values["code"]), float(values["vctrl"]), float(values["pad_offset_mv"]) / 1e3
    try:
        core, taken = split_core(runner.netlist.read_text())
    except Unplaced as reason:
        raise SystemExit(f"power: cannot split pulse_core of {runner.netlist}: {reason}") from None

    # the pad's rest level comes from a first burst, as in the bench
    first = runner.burst(code, vctrl)
    total, clock_rx, pulse_core, pad_bias, *parts = split_burst(runner, code, vctrl, offset, first.rest, core)
    on_vdd = pulse_core - sum(parts)
    rest_of_ip = total - clock_rx - pulse_core - pad_bias
    bench = float(values["power_uw"])
    print(f"total {total * 1e6:.2f} uW, bench power_uw {bench:.2f} uW")
    if abs(total * 1e6 - bench) > ROUNDING_UW + 1e-9:
        raise SystemExit(f"power: the split run's total ({total * 1e6:.2f} uW) is not the bench's power_uw ({bench:.2f} uW)")

    if arguments.run_commit:
        run_commit = arguments.run_commit
    else:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
        run_commit = found.stdout.strip() if found.returncode == 0 else "unknown"
    _, body = core_lines(runner.netlist.read_text())
    source = ("its schematic, split by instance" if any(instance(line) for line in body if line.strip())
              else "the netlist extracted from its layout (capacitance), split by the nets of its devices")
    command = f"python3 doc/power.py {folder}" + (f" --run-commit {arguments.run_commit}" if arguments.run_commit else "")
    lines = [
        "# supply power of each block, channel 9 at tt (1.2 V, 27 C), settled burst, one 62.4 MHz period",
        f"# made by `make power` ({command}) at commit {revision()}",
        f"# working point from that run (a checkout at commit {run_commit}): code {code}, vctrl {vctrl} V, pad offset {offset * 1e3:.2f} mV; "
        f"the bench printed power_uw {values['power_uw']}",
        f"# whole IP as in that run, pulse_core from {source}; wall time {time.time() - start:.0f} s, one ngspice thread",
        "# lines of pulse_core on each part's supply: " + ", ".join(f"{part} {taken[part]}" for part in PARTS)
        + f"; pulse_core's own source gave {pulse_core * 1e6:.2f} uW, and vdd_capacitors is the charge of its "
        "capacitors to vdd, which stay on that pin",
        "block,power_uw",
    ]
    rows = [("clock_rx", clock_rx)] + list(zip(PARTS, parts)) + [("vdd_capacitors", on_vdd), ("pad_bias", pad_bias),
                                                               ("remainder", rest_of_ip), ("total", total)]
    lines += [f"{block},{power * 1e6:.2f}" for block, power in rows]
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
