import math

import numpy

from revel.spectrum import SpectrumError

BURST_MV = 200
QUIET_MV = 20
MIN_SAMPLES = 10


def swing_mv(time, volts, start, window):
    """Peak-to-peak voltage from start over the window, in mV."""
    time = numpy.asarray(time, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size == 0:
        raise SpectrumError("time and voltage must be 1-D arrays of equal length")
    if time[-1] < start + window or time[0] > start:
        raise SpectrumError(f"samples cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                            f"window needs {start * 1e9:.3f} to {(start + window) * 1e9:.3f} ns")
    inside = (time >= start) & (time <= start + window)
    if inside.sum() < MIN_SAMPLES:
        raise SpectrumError(f"only {inside.sum()} samples from {start * 1e9:.3f} ns")
    if not numpy.all(numpy.isfinite(volts[inside])):
        raise SpectrumError(f"non-finite samples from {start * 1e9:.3f} ns")
    return float(numpy.ptp(volts[inside])) * 1e3


def edges_ok(bursts_mv, quiet_mv, burst_mv=BURST_MV, quiet_limit_mv=QUIET_MV):
    """Clock edges handled: a rising edge whose burst reaches burst_mv, a falling edge that stays under
    quiet_limit_mv. A value that is not a number counts as a missed edge."""
    caught = sum(1 for value in bursts_mv if value >= burst_mv)
    quiet = sum(1 for value in quiet_mv if value < quiet_limit_mv)
    return caught + quiet


def jitter_sum(stage_terms, control_term):
    """Timing noise of the path: the stages' terms add in power, and vctrl's term, common to every
    stage of the line, adds in amplitude."""
    return math.sqrt(sum(term ** 2 for term in stage_terms)) + abs(control_term)


def average_power(energy, idle_power, span, period):
    """Average supply power over one period, from the energy drawn in a run of length span and the
    idle power through the rest of the period."""
    if span > period:
        raise ValueError(f"a run of {span * 1e9:.3f} ns is longer than the {period * 1e9:.3f} ns period")
    return (energy + idle_power * (period - span)) / period


def error_pct(value, goal):
    return abs(value / goal - 1) * 100


def worst_error_pct(values, goal):
    """Largest error of a set of values against the goal; a value that is not finite is the worst."""
    errors = [error_pct(value, goal) for value in values]
    if not errors:
        raise ValueError("no values")
    if not all(math.isfinite(error) for error in errors):
        return float("inf")
    return max(errors)


def peak_ratio(fc_mhz, rises, falls):
    """Spectral peak over 1/(2 x mean stage delay), from a burst's rise and fall delays in seconds."""
    delays = numpy.concatenate([numpy.asarray(rises, dtype=float), numpy.asarray(falls, dtype=float)])
    if delays.size == 0 or not numpy.all(numpy.isfinite(delays)) or numpy.any(delays <= 0):
        raise SpectrumError("stage delays must be finite and positive")
    if not math.isfinite(fc_mhz) or fc_mhz <= 0:
        raise SpectrumError(f"no spectral peak to compare ({fc_mhz} MHz)")
    return fc_mhz * 1e6 * 2 * float(delays.mean())
