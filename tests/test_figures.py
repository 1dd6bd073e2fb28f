import math

import numpy
import pytest

from revel import figures, ngspice, spectrum

TIME = numpy.arange(0, 10e-9, 1e-12)


def test_swing_takes_the_window_only():
    volts = numpy.where((TIME > 2e-9) & (TIME < 3e-9), 0.3, 0.0) - numpy.where(TIME > 6e-9, 0.5, 0.0)
    assert figures.swing_mv(TIME, volts, 1e-9, 3e-9) == pytest.approx(300.0)
    assert figures.swing_mv(TIME, volts, 4e-9, 3e-9) == pytest.approx(500.0)
    assert figures.swing_mv(TIME, volts, 3.5e-9, 2e-9) == pytest.approx(0.0)


def test_swing_of_a_short_or_broken_run_fails():
    volts = numpy.zeros_like(TIME)
    with pytest.raises(spectrum.SpectrumError, match="cover"):
        figures.swing_mv(TIME, volts, 8e-9, 3e-9)
    with pytest.raises(spectrum.SpectrumError, match="non-finite"):
        figures.swing_mv(TIME, numpy.where(TIME > 2e-9, numpy.nan, volts), 1e-9, 3e-9)
    sparse = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(spectrum.SpectrumError, match="samples"):
        figures.swing_mv(sparse, numpy.zeros_like(sparse), 1e-9, 3e-9)
    with pytest.raises(spectrum.SpectrumError):
        figures.swing_mv([], [], 1e-9, 3e-9)


def test_edges_ok_counts_each_kind_of_edge():
    assert figures.edges_ok([250, 300, 210], [5, 9, 12]) == 6
    assert figures.edges_ok([199.9, 300, 210], [5, 9, 12]) == 5
    assert figures.edges_ok([250, 300, 210], [5, 20, 12]) == 5
    assert figures.edges_ok([250, 300, 200], [5, 9, 19.9]) == 6


def test_edges_ok_with_the_edges_swapped_or_missing():
    assert figures.edges_ok([5, 9, 12], [250, 300, 210]) == 0
    assert figures.edges_ok([float("nan"), 300, 210], [5, float("nan"), 12]) == 4


def test_jitter_adds_stages_in_power_and_vctrl_in_amplitude():
    assert figures.jitter_sum([3.0, 4.0], 1.0) == pytest.approx(6.0)
    assert figures.jitter_sum([4.0, 3.0], 1.0) == pytest.approx(6.0)
    assert figures.jitter_sum([3.0, 4.0], -1.0) == pytest.approx(6.0)
    assert figures.jitter_sum([0.3e-12] * 4, 0.0) == pytest.approx(0.6e-12)


def test_average_power_over_a_period():
    # 1 pJ in a 10 ns run, then 10 uW idle through the remaining 6 ns of a 16 ns period
    assert figures.average_power(1e-12, 10e-6, 10e-9, 16e-9) == pytest.approx((1e-12 + 60e-15) / 16e-9)
    assert figures.average_power(0.0, 10e-6, 0.0, 16e-9) == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        figures.average_power(1e-12, 10e-6, 20e-9, 16e-9)


def test_worst_error_in_either_order():
    assert figures.worst_error_pct([8000.0, 7900.0], 8000.0) == pytest.approx(1.25)
    assert figures.worst_error_pct([7900.0, 8000.0], 8000.0) == pytest.approx(1.25)
    assert figures.worst_error_pct([8240.0, 7900.0], 8000.0) == pytest.approx(3.0)
    assert math.isinf(figures.worst_error_pct([8000.0, float("nan")], 8000.0))
    with pytest.raises(ValueError):
        figures.worst_error_pct([], 8000.0)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_read_columns_pairs(tmp_path):
    path = write(tmp_path, "good.txt", " 0 1 0 5\n 1e-12 2 1e-12 6\n 2e-12 3 2e-12 7\n")
    time, (first, second) = ngspice.read_columns(path, 2)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(first) == [1, 2, 3]
    assert list(second) == [5, 6, 7]


@pytest.mark.parametrize("text", [
    "",
    " 0 1 0 5\n 1e-12 2 1e-12\n",
    " 0 1 0 5\n 1e-12 2 1e-12 6x\n",
    " 0 1 0 5\n 1e-12 nan 1e-12 6\n",
    " 0 1\n 1e-12 2\n",
    " 0 1 0 5\n",
])
def test_read_columns_refuses_a_broken_file(tmp_path, text):
    path = write(tmp_path, "broken.txt", text)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_columns(path, 2)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="not written"):
        ngspice.read_columns(tmp_path / "missing.txt", 1)


def test_peak_ratio_of_a_known_burst():
    # 58 ps mean stage delay and a peak at 8000 MHz: 8e9 x 2 x 58e-12
    assert figures.peak_ratio(8000.0, [60e-12, 56e-12], [58e-12, 58e-12]) == pytest.approx(0.928)
    assert figures.peak_ratio(8000.0, [56e-12, 60e-12], [58e-12]) == pytest.approx(0.928)


@pytest.mark.parametrize("fc, rises, falls", [(8000.0, [], []), (0.0, [58e-12], [58e-12]),
                                              (float("nan"), [58e-12], [58e-12]), (8000.0, [float("nan")], [58e-12])])
def test_peak_ratio_refuses_a_missing_figure(fc, rises, falls):
    with pytest.raises(spectrum.SpectrumError):
        figures.peak_ratio(fc, rises, falls)
