# records the datasheet's curves in doc/data/, on the extracted core
# usage: python3 doc/sweep.py fc CORNER      centre frequency against vctrl for every code
#        python3 doc/sweep.py burst CHANNEL  the trimmed, settled burst and its spectrum at tt
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy

from revel import burst, ngspice, spectrum

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/revel.toml"
DATA = ROOT / "doc" / "data"
WAVES = ROOT / "build" / "curves"
CONTROLS = [round(0.1 * step, 1) for step in range(1, 12)]
SPECTRUM_TOP = 16e9
SPECTRUM_FLOOR = -60.0


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "revel.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"sweep: no corner {name} in signoff/revel.limits.toml")


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "netlist", "layout", "revel", "benches", "signoff",
                              "doc/sweep.py"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return commit + (" with uncommitted changes" if changed.strip() else "")


def simulate(bench, where, out):
    """One signoff sim of a bench at one corner, held at the corner's own supply and temperature so that
    the rows with their own crossing do not add runs. Returns the run folder, the command line, its exit
    status and the wall time."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", where["name"], "--samples", "0",
               "--at", f"vdd={where['vdd']:g}", "--at", f"temp={where['temp']:g}", "-j", "1", "--out", str(out)]
    start = time.time()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(done.stdout + done.stderr)
    folders = sorted((out / "spec" / bench).glob(f"{where['name']}*"))
    if not folders or not (folders[0] / "header.spice").exists():
        raise SystemExit(f"sweep: signoff sim {bench} at {where['name']} left no run folder "
                         f"(exit {done.returncode}, log in {out.parent / out.name}.log)")
    return folders[0], " ".join(command), done.returncode, time.time() - start


def printed(folder):
    text = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").exists() else ""
    return text, dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def use_run(folder, where, scratch):
    """Point revel.burst at the header and cells of a signoff run, as a command bench sees them."""
    folder, scratch = folder.resolve(), scratch.resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    os.environ.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(scratch),
        "SIGNOFF_CORNER": where["name"],
        "SIGNOFF_PROCESS": where["process"],
        "SIGNOFF_VDD": f"{where['vdd']:g}",
        "SIGNOFF_TEMP": f"{where['temp']:g}",
        # the PDK's OSDI device models are loaded by the .spiceinit that signoff writes for the run
        "SPICE_USERINIT_DIR": str(folder.parents[2] / "spice"),
    })


def tidy(scratch, runner):
    """Drop the last run's waveform, since a sweep would leave about 90 MB of them."""
    for path in scratch.glob(f"burst_{runner.count:02d}.txt"):
        path.unlink()


def plain(reason):
    return str(reason).replace(",", ";").replace("\n", " ")


def sweep_fc(name):
    where = corner(name)
    out = ROOT / "build" / "curves" / f"fc_{name}"
    commit = revision()
    start = time.time()
    folder, command, status, bench_time = simulate("tuning", where, out)
    _, figures = printed(folder)
    use_run(folder, where, out / "sweep")
    runner = burst.Runner()

    rows = []
    for code in range(8):
        for vctrl in CONTROLS:
            try:
                result = runner.burst(code, vctrl)
                tidy(out / "sweep", runner)
            except spectrum.NoBurst as reason:
                tidy(out / "sweep", runner)
                rows.append(f"{code},{vctrl:.2f},,,,,,no burst: {plain(reason)}")
                continue
            except (ngspice.SimulationError, spectrum.SpectrumError) as reason:
                tidy(out / "sweep", runner)
                rows.append(f"{code},{vctrl:.2f},,,,,,failed: {plain(reason)}")
                continue
            found = result.figures
            rows.append(f"{code},{vctrl:.2f},{found.fc_mhz:.2f},{found.bw10_mhz:.1f},{found.vpp_mv:.1f},"
                        f"{found.low_band_db:.2f},{result.skew_ps:.2f},ok")
    wall = time.time() - start

    header = [
        f"# centre frequency against vctrl, every coarse code, corner {name} "
        f"(process {where['process']}, {where['vdd']:g} V, {where['temp']:g} C"
        + "".join(f", {key} {where[key]}" for key in ("res", "cap") if key in where) + ")",
        f"# made by `make curves-fc-{name}` (python3 doc/sweep.py fc {name}) at commit {commit}",
        "# whole IP with pulse_core extracted from its layout (capacitance); clock_rx, ctrl_filter and pad_bias "
        "as schematics; one burst per point with the clock history of the burst benches and the pad at rest",
        f"# header and cells from: {command} (exit {status}, {bench_time:.0f} s)",
        "# tuning bench printed: " + (", ".join(f"{key} {value}" for key, value in figures.items()
                                                if "bracket" in key or "overlap" in key) or "nothing"),
        f"# wall time {wall:.0f} s, one ngspice thread",
        "code,vctrl_v,fc_mhz,bw10_mhz,vpp_mv,low_band_db,skew_ps,status",
    ]
    DATA.mkdir(exist_ok=True)
    path = DATA / f"fc_vctrl_{name}.csv"
    path.write_text("\n".join(header + rows) + "\n")
    failed = [row for row in rows if not row.endswith(",ok")]
    print(f"{path.relative_to(ROOT)}: {len(rows) - len(failed)} bursts, {len(failed)} without, {wall:.0f} s")
    return 0


def settled_burst(folder, values):
    """Name of the burst run that the bench reported as settled, from its log lines."""
    text, _ = printed(folder)
    pattern = re.compile(r"^(burst_\d+): code (\d) vctrl (\S+) offset (\S+) mV: fc (\S+) MHz", re.M)
    matches = [found[1] for found in pattern.finditer(text)
               if int(found[2]) == int(values["code"]) and abs(float(found[3]) - float(values["vctrl"])) < 1e-4
               and abs(float(found[4]) - float(values["pad_offset_mv"])) < 0.006
               and abs(float(found[5]) - float(values["fc_mhz"])) < 0.06]
    if not matches:
        raise SystemExit(f"sweep: no burst in {folder} matches the settled figures the bench printed")
    return matches[-1]


def record_burst(channel):
    where = corner("tt")
    bench = f"burst_ch{channel}"
    out = ROOT / "build" / "curves" / bench
    commit = revision()
    start = time.time()
    folder, command, status, _ = simulate(bench, where, out)
    _, values = printed(folder)
    if status != 0 or "fc_mhz" not in values:
        raise SystemExit(f"sweep: {bench} at tt gave no settled burst (exit {status}); see {folder / 'command.log'}")
    return write_burst(channel, folder, values, command, status, start, commit)


def write_burst(channel, folder, values, command, status, start, commit):
    name = settled_burst(folder, values)
    time_axis, vectors = ngspice.read_columns(folder / f"{name}.txt", 3 + len(burst.TAPS) + 2)
    port = vectors[0]
    window = spectrum.burst_window(time_axis, port, burst.EDGE)
    figures = spectrum.measure(time_axis, port, burst.EDGE)
    frequency, magnitude = spectrum.magnitude_spectrum(window)
    with numpy.errstate(divide="ignore"):
        level = 20 * numpy.log10(magnitude / magnitude.max())
    wall = time.time() - start

    common = [
        f"# made by `make curves-burst-{channel}` (python3 doc/sweep.py burst {channel}) at commit {commit}",
        f"# from {name} of: {command} (exit {status}); wall time {wall:.0f} s",
        "# whole IP with pulse_core extracted from its layout (capacitance); clock_rx, ctrl_filter and pad_bias "
        "as schematics; corner tt (1.2 V, 27 C)",
        f"# settled burst: code {values['code']}, vctrl {values['vctrl']} V, pad offset {values['pad_offset_mv']} mV; "
        f"fc {figures.fc_mhz:.2f} MHz, bw10 {figures.bw10_mhz:.1f} MHz, vpp {figures.vpp_mv:.1f} mV, "
        f"low band {figures.low_band_db:.2f} dB",
        "# bench printed: " + ", ".join(f"{key} {value}" for key, value in values.items()),
    ]
    # waveforms stay out of the repository, so these two records live in build/ next to their run
    WAVES.mkdir(parents=True, exist_ok=True)
    wave = WAVES / f"burst_ch{channel}_tt.csv"
    times = (numpy.arange(window.size) * spectrum.STEP - spectrum.BEFORE_EDGE) * 1e9
    wave.write_text("\n".join(
        [f"# port voltage of the channel {channel} burst over the bench window, baseline removed, "
         f"time from the measured clock edge"] + common + ["time_ns,port_mv"]
        + [f"{moment:.3f},{volts * 1e3:.3f}" for moment, volts in zip(times, window)]) + "\n")

    keep = (frequency <= SPECTRUM_TOP) & (numpy.arange(frequency.size) % 2 == 0)
    spectral = WAVES / f"spectrum_ch{channel}_tt.csv"
    spectral.write_text("\n".join(
        [f"# magnitude spectrum of the channel {channel} burst from revel/spectrum.py "
         f"({spectrum.FFT_POINTS} points at {spectrum.STEP * 1e12:g} ps), every second bin to "
         f"{SPECTRUM_TOP / 1e9:g} GHz, relative to the peak bin"] + common + ["frequency_mhz,level_db"]
        + [f"{hertz / 1e6:.2f},{max(decibels, SPECTRUM_FLOOR):.2f}"
           for hertz, decibels in zip(frequency[keep], level[keep])]) + "\n")
    print(f"{wave.relative_to(ROOT)}, {spectral.relative_to(ROOT)}: {name}, {wall:.0f} s")
    return 0


def main():
    parser = argparse.ArgumentParser(prog="python3 doc/sweep.py")
    parser.add_argument("kind", choices=["fc", "burst"])
    parser.add_argument("target", help="corner for fc, channel (5 or 9) for burst")
    arguments = parser.parse_args()
    if arguments.kind == "fc":
        return sweep_fc(arguments.target)
    if arguments.target not in ("5", "9"):
        raise SystemExit("sweep: the channel is 5 or 9")
    return record_burst(int(arguments.target))


if __name__ == "__main__":
    sys.exit(main())
