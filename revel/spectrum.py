"""Spectrum of one burst at the 50 ohm port."""

import argparse
import dataclasses
import math
import sys

import numpy as np

BEFORE_EDGE = 0.2e-9
AFTER_EDGE = 3e-9
STEP = 1e-12
FFT_POINTS = 2**18
LOW_BAND_EDGE = 3.1e9
TAIL_FRACTION = 0.1
TAIL_LIMIT = 0.05
MIN_SAMPLES = 32
# a burst smaller than this is taken as no burst at all
MIN_AMPLITUDE = 1e-6


class SpectrumError(Exception):
    """The waveform cannot give a burst spectrum."""


class NoBurst(SpectrumError):
    """The spectrum has no band-pass peak above the low band."""


@dataclasses.dataclass(frozen=True)
class Figures:
    fc_mhz: float
    bw10_mhz: float
    low_band_db: float
    vpp_mv: float


def burst_window(time, voltage, edge):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise SpectrumError("time and voltage must be 1-D arrays of equal length")
    if time.size == 0:
        raise SpectrumError("empty waveform")

    start = edge - BEFORE_EDGE
    stop = edge + AFTER_EDGE
    if time[0] > start or time[-1] < stop:
        raise SpectrumError(
            f"samples cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
            f"window needs {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time is not monotonic")

    # keep one sample either side so that interpolation at the window ends is covered
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = np.searchsorted(time, stop, side="left") + 1
    inside = slice(first, last)
    if not (np.all(np.isfinite(time[inside])) and np.all(np.isfinite(voltage[inside]))):
        raise SpectrumError("non-finite samples in the window")
    count = np.count_nonzero((time >= start) & (time <= stop))
    if count < MIN_SAMPLES:
        raise SpectrumError(f"only {count} samples in the window, at least {MIN_SAMPLES} needed")

    points = int(round((BEFORE_EDGE + AFTER_EDGE) / STEP)) + 1
    grid = start + STEP * np.arange(points)
    burst = np.interp(grid, time[inside], voltage[inside])

    baseline_points = int(round(BEFORE_EDGE / STEP))
    burst = burst - burst[:baseline_points].mean()

    amplitude = np.max(np.abs(burst))
    if amplitude < MIN_AMPLITUDE:
        raise SpectrumError("no burst in the window")
    tail = np.max(np.abs(burst[-int(round(TAIL_FRACTION * points)):]))
    if tail > TAIL_LIMIT * amplitude:
        raise SpectrumError(
            f"burst truncated: last {TAIL_FRACTION:.0%} of the window holds "
            f"{tail / amplitude:.1%} of the peak")
    return burst


def envelope_sigma(time, voltage, edge):
    """Envelope width of the burst in the window: the sigma of a Gaussian envelope with the same
    second moment of v**2 about its centre, so that a Gaussian-modulated carrier gives its own sigma."""
    burst = burst_window(time, voltage, edge)
    moments = STEP * np.arange(burst.size)
    energy = burst**2
    total = energy.sum()
    centre = (moments * energy).sum() / total
    spread = ((moments - centre) ** 2 * energy).sum() / total
    return math.sqrt(2 * spread)


def magnitude_spectrum(burst):
    magnitude = np.abs(np.fft.rfft(burst, FFT_POINTS))
    frequency = np.fft.rfftfreq(FFT_POINTS, STEP)
    return frequency, magnitude


def band_edge(level, threshold, peak, direction):
    """Frequency bin (fractional) where level falls below threshold, walking away from peak."""
    index = peak
    while 0 <= index + direction < level.size:
        following = index + direction
        if level[following] < threshold:
            fraction = (level[index] - threshold) / (level[index] - level[following])
            return index + direction * fraction
        index = following
    return float(index)


def low_band_db(frequency, level, peak_level):
    """Peak level over the highest bin from dc up to the low band edge."""
    low_band = frequency <= LOW_BAND_EDGE
    return peak_level - np.max(level[low_band])


def spectral_peak(frequency, magnitude):
    """Level in dB, peak bin, peak level and centre frequency, from a parabola through the peak bin
    and its neighbours in dB. A peak at dc is no burst."""
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude)
    peak = int(np.argmax(magnitude[:-1]))
    if peak == 0:
        raise NoBurst("the spectrum peaks at dc")
    left, centre, right = level[peak - 1:peak + 2]
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    peak_level = centre - 0.25 * (left - right) * offset
    return level, peak, peak_level, (peak + offset) * frequency[1]


def centre_frequency_mhz(time, voltage, edge):
    """Spectral peak of the burst in MHz, wherever it lies. measure() refuses a peak in the low
    band, since its other figures then mean nothing, but a slow code's peak can be compared."""
    frequency, magnitude = magnitude_spectrum(burst_window(time, voltage, edge))
    return float(spectral_peak(frequency, magnitude)[3]) / 1e6


def swing_mv(time, voltage, edge):
    """Peak-to-peak voltage of the burst window in mV."""
    return float(np.ptp(burst_window(time, voltage, edge))) * 1e3


def measure(time, voltage, edge):
    burst = burst_window(time, voltage, edge)
    frequency, magnitude = magnitude_spectrum(burst)
    resolution = frequency[1]
    level, peak, peak_level, centre_frequency = spectral_peak(frequency, magnitude)
    if centre_frequency <= LOW_BAND_EDGE:
        raise NoBurst(f"the spectrum peaks at {centre_frequency / 1e6:.0f} MHz, inside the low band")

    threshold = peak_level - 10
    lower = band_edge(level, threshold, peak, -1)
    upper = band_edge(level, threshold, peak, +1)
    if lower <= 0:
        raise NoBurst(f"the -10 dB band of the {centre_frequency / 1e6:.0f} MHz peak reaches dc")

    return Figures(
        fc_mhz=float(centre_frequency) / 1e6,
        bw10_mhz=float(upper - lower) * resolution / 1e6,
        low_band_db=float(low_band_db(frequency, level, peak_level)),
        vpp_mv=float(np.ptp(burst)) * 1e3,
    )


def worse(first, second, higher_is_worse):
    """Worse of two figures; a figure that is not finite counts as the worse one."""
    for value in (first, second):
        if not math.isfinite(value):
            return value
    if higher_is_worse:
        return max(first, second)
    return min(first, second)


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) < 2:
                    raise ValueError
                rows.append((float(fields[0]), float(fields[1])))
            except ValueError:
                # wrdata writes vector names on the first line when wr_vecnames is set
                if number == 1 and not rows:
                    continue
                raise SpectrumError(f"{path}: line {number} is not two numbers") from None
    if not rows:
        raise SpectrumError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m revel.spectrum",
                                     description="Spectrum figures of one burst.")
    parser.add_argument("file", help="ngspice wrdata file: time and port voltage")
    parser.add_argument("--edge-ns", type=float, required=True,
                        help="time of the measured clock edge in ns")
    arguments = parser.parse_args(argv)

    try:
        time, voltage = read_wrdata(arguments.file)
        figures = measure(time, voltage, arguments.edge_ns * 1e-9)
    except (SpectrumError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for name, value in dataclasses.asdict(figures).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
