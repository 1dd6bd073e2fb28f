"""Slice timing and current of the combining stacks, fitted from block runs."""

import math
from dataclasses import dataclass

import numpy

STEP = 0.5e-12
EDGE_TIMES = numpy.arange(4e-12, 60.1e-12, 2e-12)
SHIFTS = numpy.arange(-30e-12, 40.1e-12, 2e-12)


class FitError(ValueError):
    pass


@dataclass
class SliceFit:
    edge: float
    shift: float
    currents: numpy.ndarray
    rms: float
    peak: float

    @property
    def rms_pct(self):
        return 100 * self.rms / self.peak


def lagged_pulse(grid, start, stop, edge):
    """A unit pulse from start to stop through a first-order lag of time constant edge."""
    rise = numpy.where(grid >= start, 1 - numpy.exp(-numpy.clip(grid - start, 0, None) / edge), 0.0)
    held = 1 - math.exp(-(stop - start) / edge)
    decay = held * numpy.exp(-numpy.clip(grid - stop, 0, None) / edge)
    return numpy.where(grid < stop, rise, decay)


def slice_columns(grid, boundaries, edge, shift):
    """The lagged unit pulse of every slice on the grid, one column a slice."""
    return numpy.array([lagged_pulse(grid, start + shift, stop + shift, edge)
                        for start, stop in zip(boundaries[:-1], boundaries[1:])]).T


def resample(time, current, start, stop, step=STEP):
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise FitError("time and current must be 1-D arrays of equal length")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise FitError("non-finite samples")
    if time[0] > start or time[-1] < stop:
        raise FitError(f"samples cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                       f"the fit needs {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    grid = numpy.arange(start, stop, step)
    return grid, numpy.interp(grid, time, current)


def fit(runs, edges=EDGE_TIMES, shifts=SHIFTS, before=0.1e-9, after=0.3e-9):
    """One current per slice, a stack edge time constant and a turn-on shift that best give the
    measured pad current of every run. Each run is (time, current, boundaries), with the nine
    buffered tap moments as the slices' boundaries. The currents are a least-squares solution at
    each edge and shift of the grid."""
    if not runs:
        raise FitError("no runs to fit")
    samples = []
    for time, current, boundaries in runs:
        boundaries = numpy.asarray(boundaries, dtype=float)
        if boundaries.ndim != 1 or boundaries.size < 2 or numpy.any(numpy.diff(boundaries) <= 0):
            raise FitError("slice boundaries must rise")
        samples.append((*resample(time, current, boundaries[0] - before, boundaries[-1] + after), boundaries))
    counts = {boundaries.size for _, _, boundaries in samples}
    if len(counts) != 1:
        raise FitError("runs give different numbers of slices")
    measured = numpy.concatenate([current for _, current, _ in samples])
    peak = numpy.max(numpy.abs(measured))
    if peak == 0:
        raise FitError("no current in the runs")
    best = None
    for edge in edges:
        for shift in shifts:
            matrix = numpy.vstack([slice_columns(grid, boundaries, edge, shift) for grid, _, boundaries in samples])
            currents, _, _, _ = numpy.linalg.lstsq(matrix, measured, rcond=None)
            rms = math.sqrt(numpy.mean((matrix @ currents - measured) ** 2))
            if best is None or rms < best.rms:
                best = SliceFit(float(edge), float(shift), currents, rms, float(peak))
    return best


def currents_at(runs, edge, shift, before=0.1e-9, after=0.3e-9):
    """Slice currents for a given stack edge and shift, by least squares over the runs."""
    if not runs:
        raise FitError("no runs to fit")
    blocks, measured = [], []
    for time, current, boundaries in runs:
        boundaries = numpy.asarray(boundaries, dtype=float)
        grid, values = resample(time, current, boundaries[0] - before, boundaries[-1] + after)
        blocks.append(slice_columns(grid, boundaries, edge, shift))
        measured.append(values)
    currents, _, _, _ = numpy.linalg.lstsq(numpy.vstack(blocks), numpy.concatenate(measured), rcond=None)
    return currents


def refine(run, edge, shift, span=10e-12, step=1e-12, rounds=3, before=0.1e-9, after=0.3e-9):
    """Slice boundaries moved one at a time, each within span of its start (the run's boundary plus
    the shift), to the position that best gives the run's pad current, in rounds over all nine.
    A stack switches where its gate passes its own threshold, not mid-supply, and that moment
    follows each tap buffer's edge rate."""
    time, current, boundaries = run
    start = numpy.asarray(boundaries, dtype=float) + shift
    grid, measured = resample(time, current, start[0] - before, start[-1] + after)

    def residual(trial):
        matrix = slice_columns(grid, trial, edge, 0.0)
        currents, _, _, _ = numpy.linalg.lstsq(matrix, measured, rcond=None)
        return math.sqrt(numpy.mean((matrix @ currents - measured) ** 2))

    moves = numpy.arange(-span, span + step / 2, step)
    best = start.copy()
    for _ in range(rounds):
        for index in range(best.size):
            candidates = []
            for move in moves:
                trial = best.copy()
                trial[index] = start[index] + move
                if numpy.all(numpy.diff(trial) > 0):
                    candidates.append((residual(trial), trial))
            best = min(candidates, key=lambda candidate: candidate[0])[1]
    return best
