import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from revel import spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EDGE = 2e-9
SIGMA = 96e-12
CENTRE_FREQUENCY = 7987.2e6


def gaussian(time, centre, sigma):
    return np.exp(-(time - centre) ** 2 / (2 * sigma**2))


def carrier(time, amplitude=0.1):
    centre = EDGE + 1e-9
    return amplitude * gaussian(time, centre, SIGMA) * np.cos(
        2 * math.pi * CENTRE_FREQUENCY * (time - centre))


TIME = np.arange(1.5e-9, 5.5e-9, 0.5e-12)
FINE = np.arange(1.5e-9, 5.5e-9, 0.25e-12)


def test_centre_and_bandwidth_of_gaussian_burst():
    time, voltage = spectrum.read_wrdata(CASES / "burst_ch9.txt")
    figures = spectrum.measure(time, voltage, EDGE)
    expected_bandwidth = 2 * math.sqrt(math.log(10)) / (2 * math.pi * SIGMA)
    # half a megahertz is a tenth of a bin, so a wrong interpolation sign shows
    assert figures.fc_mhz == pytest.approx(CENTRE_FREQUENCY / 1e6, abs=0.5)
    assert figures.bw10_mhz == pytest.approx(expected_bandwidth / 1e6, rel=1e-2)


def test_low_band_follows_net_area():
    amplitude = 0.1
    pulse_sigma = 150e-12
    # net area a tenth of the carrier's spectral peak, so 20 dB expected
    pulse_height = 0.1 * amplitude * SIGMA / (2 * pulse_sigma)
    expected = 20 * math.log10(amplitude * SIGMA / (2 * pulse_height * pulse_sigma))
    unbalanced = carrier(TIME, amplitude) + pulse_height * gaussian(TIME, EDGE + 1e-9, pulse_sigma)

    low_band = spectrum.measure(TIME, unbalanced, EDGE).low_band_db
    balanced = spectrum.measure(TIME, carrier(TIME, amplitude), EDGE).low_band_db
    assert expected == pytest.approx(20.0)
    assert low_band == pytest.approx(expected, abs=0.5)
    assert balanced > expected + 15


def trough(omega, sigma):
    """Time from the centre of the first trough of exp(-u^2 / 2 sigma^2) cos(omega u), where
    tan(omega u) = -u / (omega sigma^2), by bisection between a quarter and half a period."""
    low, high = 0.5 * math.pi / omega, math.pi / omega
    slope = lambda u: -u / sigma**2 * math.cos(omega * u) - omega * math.sin(omega * u)
    for _ in range(60):
        middle = (low + high) / 2
        if slope(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_peak_to_peak():
    omega = 2 * math.pi * CENTRE_FREQUENCY
    moment = trough(omega, SIGMA)
    expected = 100 * (1 - math.exp(-moment**2 / (2 * SIGMA**2)) * math.cos(omega * moment))
    assert 180 < expected < 182
    assert spectrum.measure(FINE, carrier(FINE), EDGE).vpp_mv == pytest.approx(expected, rel=1e-4)



def test_balanced_gaussian_level_at_the_low_band_edge():
    # the spectrum of a Gaussian burst is a Gaussian around the carrier, and its mirror image at
    # -7987.2 MHz is negligible at both frequencies
    exponent = 2 * math.pi**2 * SIGMA**2 * (CENTRE_FREQUENCY - spectrum.LOW_BAND_EDGE) ** 2
    expected = 20 * math.log10(math.e) * exponent
    assert expected == pytest.approx(37.74, abs=0.01)
    assert spectrum.measure(FINE, carrier(FINE), EDGE).low_band_db == pytest.approx(expected, abs=0.2)


def damped(time, frequency, rate, start):
    phase = 2 * math.pi * frequency * (time - start)
    return np.where(time >= start, np.exp(-rate * (time - start)) * np.sin(phase), 0.0)


def damped_level(omega, omega0, rate):
    return omega0 / math.sqrt((rate**2 + omega0**2 - omega**2) ** 2 + 4 * rate**2 * omega**2)


def test_damped_sine_peak_bandwidth_and_low_band():
    # |X(w)|^2 = w0^2 / ((a^2 + w0^2 - w^2)^2 + 4 a^2 w^2), whose peak is at w^2 = w0^2 - a^2 with
    # |X|^2 = 1 / (4 a^2); the -10 dB edges solve a quadratic in w^2
    frequency, rate = 7e9, 4e9
    omega0 = 2 * math.pi * frequency
    peak = math.sqrt(omega0**2 - rate**2) / (2 * math.pi)
    resolution = 1 / (spectrum.FFT_POINTS * spectrum.STEP)
    assert 0.2 < (peak / resolution) % 1 < 0.8

    middle = rate**2 + omega0**2 - 2 * rate**2
    spread = math.sqrt(middle**2 - (rate**2 + omega0**2) ** 2 + 40 * rate**2 * omega0**2)
    bandwidth = (math.sqrt(middle + spread) - math.sqrt(middle - spread)) / (2 * math.pi)
    low_band = 20 * math.log10(damped_level(peak * 2 * math.pi, omega0, rate)
                               / damped_level(2 * math.pi * spectrum.LOW_BAND_EDGE, omega0, rate))

    figures = spectrum.measure(FINE, damped(FINE, frequency, rate, EDGE + 0.1e-9), EDGE)
    assert peak == pytest.approx(6970.99e6, abs=0.01e6)
    assert figures.fc_mhz == pytest.approx(peak / 1e6, abs=0.1)
    assert figures.bw10_mhz == pytest.approx(bandwidth / 1e6, rel=2e-3)
    assert figures.low_band_db == pytest.approx(low_band, abs=0.2)


def tail_burst(fraction):
    """A Gaussian burst that holds the given fraction of its peak where the window's last tenth starts,
    with a carrier crest there."""
    points = int(round((spectrum.BEFORE_EDGE + spectrum.AFTER_EDGE) / spectrum.STEP)) + 1
    tail_start = EDGE - spectrum.BEFORE_EDGE + (points - int(round(spectrum.TAIL_FRACTION * points))) * spectrum.STEP
    centre = tail_start - SIGMA * math.sqrt(2 * math.log(1 / fraction))
    return gaussian(FINE, centre, SIGMA) * np.cos(2 * math.pi * CENTRE_FREQUENCY * (FINE - tail_start))


def test_slightly_truncated_tail_fails():
    with pytest.raises(spectrum.SpectrumError, match="truncated"):
        spectrum.measure(FINE, tail_burst(0.055), EDGE)
    spectrum.measure(FINE, tail_burst(0.045), EDGE)


def test_no_burst_below_the_low_band_edge():
    slow = 0.1 * gaussian(FINE, EDGE + 1e-9, SIGMA) * np.cos(2 * math.pi * 2.5e9 * (FINE - EDGE - 1e-9))
    with pytest.raises(spectrum.NoBurst, match="inside the low band"):
        spectrum.measure(FINE, slow, EDGE)


def test_no_burst_at_dc():
    with pytest.raises(spectrum.NoBurst, match="at dc"):
        spectrum.measure(FINE, 0.1 * gaussian(FINE, EDGE + 1e-9, 150e-12), EDGE)


def test_no_burst_when_the_band_reaches_dc():
    # 55 ps sigma at 5 GHz: dc, where both images add, lies 7 dB under the peak
    short = 0.1 * gaussian(FINE, EDGE + 1e-9, 55e-12) * np.cos(2 * math.pi * 5e9 * (FINE - EDGE - 1e-9))
    with pytest.raises(spectrum.NoBurst, match="reaches dc"):
        spectrum.measure(FINE, short, EDGE)


def test_band_edge_interpolates_between_bins():
    level = np.array([-30.0, -18.0, -8.0, 0.0, -2.0, -6.0, -16.0])
    assert spectrum.band_edge(level, -10.0, 3, -1) == pytest.approx(1.8)
    assert spectrum.band_edge(level, -10.0, 3, +1) == pytest.approx(5.4)
    assert spectrum.band_edge(level, -40.0, 3, -1) == 0.0


def test_low_band_includes_dc():
    frequency = np.array([0.0, 1e9, 3e9, 3.2e9, 8e9])
    level = np.array([-20.0, -30.0, -35.0, -5.0, 0.0])
    assert spectrum.low_band_db(frequency, level, 0.0) == pytest.approx(20.0)
    assert spectrum.low_band_db(frequency, level[[1, 0, 2, 3, 4]], 0.0) == pytest.approx(20.0)
    level[2] = -10.0
    assert spectrum.low_band_db(frequency, level, 0.0) == pytest.approx(10.0)


def test_worse_in_both_orders():
    assert spectrum.worse(18.0, 25.0, higher_is_worse=False) == 18.0
    assert spectrum.worse(25.0, 18.0, higher_is_worse=False) == 18.0
    assert spectrum.worse(0.3, 0.4, higher_is_worse=True) == 0.4
    assert spectrum.worse(0.4, 0.3, higher_is_worse=True) == 0.4
    assert math.isnan(spectrum.worse(0.4, float("nan"), higher_is_worse=True))


@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt", "garbled.txt"])
def test_bad_file_raises(name):
    with pytest.raises(spectrum.SpectrumError):
        time, voltage = spectrum.read_wrdata(CASES / name)
        spectrum.measure(time, voltage, EDGE)


def test_bad_window_raises():
    voltage = carrier(TIME)
    with pytest.raises(spectrum.SpectrumError, match="cover"):
        spectrum.measure(TIME, voltage, 4e-9)
    with pytest.raises(spectrum.SpectrumError, match="no burst"):
        spectrum.measure(TIME, np.zeros_like(TIME), EDGE)
    with pytest.raises(spectrum.SpectrumError, match="non-finite"):
        spectrum.measure(TIME, np.where(TIME > 2.5e-9, np.nan, voltage), EDGE)
    sparse = np.linspace(0, 6e-9, 20)
    with pytest.raises(spectrum.SpectrumError, match="samples in the window"):
        spectrum.measure(sparse, carrier(sparse), EDGE)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure([], [], EDGE)


def run_command(name):
    return subprocess.run(
        [sys.executable, "-m", "revel.spectrum", str(CASES / name), "--edge-ns", "2"],
        cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures():
    result = run_command("burst_ch9.txt")
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["fc_mhz", "bw10_mhz", "low_band_db", "vpp_mv"]


@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt", "garbled.txt", "missing.txt"])
def test_command_fails_on_bad_file(name):
    result = run_command(name)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_envelope_sigma_of_gaussian_burst():
    time, voltage = spectrum.read_wrdata(CASES / "burst_ch9.txt")
    assert spectrum.envelope_sigma(time, voltage, EDGE) * 1e12 == pytest.approx(SIGMA * 1e12, rel=1e-2)


def test_envelope_sigma_follows_width():
    narrow = spectrum.envelope_sigma(TIME, carrier(TIME), EDGE)
    wide_voltage = 0.1 * gaussian(TIME, EDGE + 1e-9, 2 * SIGMA) * np.cos(2 * math.pi * CENTRE_FREQUENCY * TIME)
    wide = spectrum.envelope_sigma(TIME, wide_voltage, EDGE)
    assert wide / narrow == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("name", ["empty.txt", "truncated.txt"])
def test_envelope_sigma_refuses_bad_waveform(name):
    with pytest.raises(spectrum.SpectrumError):
        time, voltage = spectrum.read_wrdata(CASES / name)
        spectrum.envelope_sigma(time, voltage, EDGE)


def test_centre_frequency_in_the_low_band():
    low = 2.5e9
    voltage = 0.1 * gaussian(TIME, EDGE + 1e-9, 2 * SIGMA) * np.cos(2 * math.pi * low * (TIME - EDGE - 1e-9))
    with pytest.raises(spectrum.NoBurst):
        spectrum.measure(TIME, voltage, EDGE)
    assert spectrum.centre_frequency_mhz(TIME, voltage, EDGE) == pytest.approx(low / 1e6, abs=2)


def test_centre_frequency_and_swing_match_measure():
    figures = spectrum.measure(TIME, carrier(TIME), EDGE)
    assert spectrum.centre_frequency_mhz(TIME, carrier(TIME), EDGE) == figures.fc_mhz
    assert spectrum.swing_mv(TIME, carrier(TIME), EDGE) == figures.vpp_mv
    # from the crest at the centre to the troughs half a period either side
    half_period = 0.5 / CENTRE_FREQUENCY
    expected = 100 * (1 + math.exp(-half_period**2 / (2 * SIGMA**2)))
    assert figures.vpp_mv == pytest.approx(expected, rel=1e-2)


def test_centre_frequency_refuses_dc_peak_and_bad_waveforms():
    with pytest.raises(spectrum.NoBurst):
        spectrum.centre_frequency_mhz(TIME, 0.1 * gaussian(TIME, EDGE + 1e-9, SIGMA), EDGE)
    for name in ("empty.txt", "truncated.txt"):
        with pytest.raises(spectrum.SpectrumError):
            time, voltage = spectrum.read_wrdata(CASES / name)
            spectrum.centre_frequency_mhz(time, voltage, EDGE)
