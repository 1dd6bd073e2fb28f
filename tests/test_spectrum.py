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


def test_peak_to_peak():
    voltage = 0.1 * gaussian(TIME, EDGE + 0.5e-9, 50e-12) - 0.05 * gaussian(TIME, EDGE + 1.5e-9, 50e-12)
    assert spectrum.measure(TIME, voltage, EDGE).vpp_mv == pytest.approx(150.0, rel=1e-3)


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
