# draws the datasheet's typical curves from the records in doc/data/ and prints the trim table
# usage: python3 doc/plots.py   (make datasheet; needs matplotlib)
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = Path(__file__).resolve().parent.parent
DATA = ROOT / "doc" / "data"
WAVES = ROOT / "build" / "curves"
FIGURES = ROOT / "doc" / "figures"
LAYOUT = ROOT / "doc" / "pulse_core_layout.png"
CORNERS = ["tt", "ss", "ff"]
CHANNELS_MHZ = {5: 6489.6, 9: 7987.2}
LOW_BAND_MHZ = 3100
WIDTH_INCHES = 8
DPI = 100


def read(name, folder=DATA):
    """Comment lines and columns of a record; a missing or empty record is an error."""
    path = folder / name
    if not path.exists():
        raise SystemExit(f"plots: {path.relative_to(ROOT)} is missing; make curves records it")
    lines = path.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("#")]
    rows = [line.split(",") for line in lines if line and not line.startswith("#")]
    if len(rows) < 2:
        raise SystemExit(f"plots: {path.relative_to(ROOT)} holds no data")
    columns = {key: [row[index] if index < len(row) else "" for row in rows[1:]] for index, key in enumerate(rows[0])}
    return notes, columns


def numbers(column):
    return numpy.array([float(value) if value else numpy.nan for value in column])


def made_by(notes):
    return next((note for note in notes if note.startswith("made by")), "made by an unknown command")


def save(figure, name, sources, notes):
    FIGURES.mkdir(exist_ok=True)
    caption = f"doc/plots.py from {', '.join(sources)}"
    figure.text(0.01, 0.005, caption, fontsize=6, color="0.4", ha="left", va="bottom")
    path = FIGURES / name
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "doc/plots.py",
        "Source": ", ".join(sources),
        "Description": " | ".join(made_by(found) for found in notes),
    })
    pyplot.close(figure)
    print(f"{path.relative_to(ROOT)}: {caption}")


def sweep(corner):
    notes, columns = read(f"fc_vctrl_{corner}.csv")
    codes = numpy.array([int(value) for value in columns["code"]])
    return notes, codes, numpy.array([float(value) for value in columns["vctrl_v"]]), numbers(columns["fc_mhz"]), \
        numbers(columns["skew_ps"]), columns["status"]


def low_peak(status):
    """The low-band peak that a point without a burst reports, or the bottom of the plot."""
    found = re.search(r"peaks at (\d+) MHz", status)
    return float(found[1]) if found else 1000.0


def plot_tuning():
    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(WIDTH_INCHES, 4.0), sharey=True)
    notes = []
    for axis, corner in zip(axes, CORNERS):
        found, codes, controls, fc, _, status = sweep(corner)
        notes.append(found)
        colours = pyplot.cm.viridis(numpy.linspace(0, 0.9, 8))
        for code in range(8):
            mine = codes == code
            axis.plot(controls[mine], fc[mine] / 1e3, "-", marker=".", markersize=3, linewidth=1,
                      color=colours[code], label=str(code))
            for index in numpy.flatnonzero(mine & numpy.isnan(fc)):
                axis.plot(controls[index], low_peak(status[index]) / 1e3, "x", color=colours[code], markersize=4)
        for channel, goal in CHANNELS_MHZ.items():
            axis.axhline(goal / 1e3, color="0.5", linestyle="--", linewidth=0.8)
            axis.text(1.08, goal / 1e3 + 0.08, f"ch{channel}", fontsize=7, color="0.3", ha="right")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.axhspan(0, LOW_BAND_MHZ / 1e3, color="0.9")
        if any(value != "ok" for value in status):
            axis.text(0.98, 0.02, "x: no burst, at its low-band peak", transform=axis.transAxes, fontsize=6,
                      ha="right")
    axes[0].set_ylim(bottom=1.0)
    axes[0].set_ylabel("centre frequency (GHz)", fontsize=8)
    axes[-1].legend(title="code", fontsize=6, title_fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "fc_vctrl.png", [f"doc/data/fc_vctrl_{corner}.csv" for corner in CORNERS], notes)


def plot_burst(channel):
    wave_notes, wave = read(f"burst_ch{channel}_tt.csv", WAVES)
    spectrum_notes, spectral = read(f"spectrum_ch{channel}_tt.csv", WAVES)
    settled = next((note for note in wave_notes if note.startswith("settled burst")), "")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(WIDTH_INCHES, 3.0))
    left.plot(numbers(wave["time_ns"]), numbers(wave["port_mv"]), linewidth=0.8)
    left.set_xlabel("time from the clock edge (ns)", fontsize=8)
    left.set_ylabel("port voltage (mV)", fontsize=8)
    left.set_xlim(-0.2, 3.0)
    frequency = numbers(spectral["frequency_mhz"]) / 1e3
    right.plot(frequency, numbers(spectral["level_db"]), linewidth=0.8)
    right.axvline(CHANNELS_MHZ[channel] / 1e3, color="0.5", linestyle="--", linewidth=0.8)
    right.axvspan(0, LOW_BAND_MHZ / 1e3, color="0.9")
    right.axhline(-10, color="0.5", linestyle=":", linewidth=0.8)
    right.set_xlabel("frequency (GHz)", fontsize=8)
    right.set_ylabel("level re peak (dB)", fontsize=8)
    right.set_ylim(-50, 3)
    right.set_xlim(0, frequency.max())
    for axis in (left, right):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"channel {channel} at tt, {settled.replace('settled burst: ', '').replace(';', ',')}", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, f"burst_ch{channel}_tt.png", [f"build/curves/burst_ch{channel}_tt.csv ({made_by(wave_notes)})",
                                               f"build/curves/spectrum_ch{channel}_tt.csv"],
         [wave_notes, spectrum_notes])


def crossings(controls, fc, goal):
    """vctrl values where a code's curve passes the goal, linearly interpolated between recorded points."""
    found = []
    for index in range(len(controls) - 1):
        low, high = fc[index], fc[index + 1]
        if numpy.isnan(low) or numpy.isnan(high) or (low - goal) * (high - goal) > 0 or low == high:
            continue
        found.append(controls[index] + (goal - low) / (high - low) * (controls[index + 1] - controls[index]))
    return found


def trim_table():
    lines = []
    for corner in CORNERS:
        _, codes, controls, fc, skew, _ = sweep(corner)
        for channel, goal in CHANNELS_MHZ.items():
            reach = []
            for code in range(8):
                mine = codes == code
                for vctrl in crossings(controls[mine], fc[mine], goal)[:1]:
                    balance = float(numpy.interp(vctrl, controls[mine], skew[mine]))
                    reach.append(f"{code} at {vctrl:.2f} V ({balance:+.1f} ps)")
            if not reach:
                index = int(numpy.nanargmin(numpy.abs(fc - goal)))
                reach.append(f"none; nearest is code {codes[index]} at {controls[index]:.1f} V, {fc[index]:.0f} MHz "
                             f"({(fc[index] / goal - 1) * 100:+.1f} %)")
            lines.append((corner, str(channel), ", ".join(reach)))
    header = ("Corner", "Channel", "Code at vctrl (rise-fall skew)")
    widths = [max(len(row[index]) for row in lines + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    print("\nTrim table (doc/plots.py from doc/data/fc_vctrl_*.csv):\n")
    print(rule)
    print(" ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip())
    print(rule)
    for row in lines:
        print(" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    print(rule)


def main():
    plot_tuning()
    for channel in CHANNELS_MHZ:
        plot_burst(channel)
    if not LAYOUT.exists():
        raise SystemExit("plots: doc/pulse_core_layout.png is missing; make layout-png renders it")
    print(f"{LAYOUT.relative_to(ROOT)}: rendered by make layout-png, referenced as it is")
    trim_table()
    return 0


if __name__ == "__main__":
    sys.exit(main())
