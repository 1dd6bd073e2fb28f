import numpy as np
import pytest

from revel import slices

BOUNDARIES = 1e-9 + np.cumsum([0, 80e-12, 90e-12, 85e-12, 90e-12, 85e-12, 90e-12, 85e-12, 90e-12])
CURRENTS = np.array([-0.3, 0.9, -2.0, 3.0, -3.6, 2.5, -1.2, 0.3]) * 1e-3
EDGE = 24e-12
SHIFT = 6e-12


def measured(currents=CURRENTS, edge=EDGE, shift=SHIFT):
    time = np.arange(0.5e-9, 2.2e-9, 1e-12)
    current = slices.slice_columns(time, BOUNDARIES, edge, shift) @ currents
    return time, current, BOUNDARIES


def test_fit_recovers_currents_edge_and_shift():
    fit = slices.fit([measured()])
    assert fit.edge == pytest.approx(EDGE, abs=1e-13)
    assert fit.shift == pytest.approx(SHIFT, abs=1e-13)
    assert fit.currents == pytest.approx(CURRENTS, abs=1e-6)
    assert fit.rms_pct < 0.1


def test_fit_keeps_sign_and_order():
    reversed_currents = -CURRENTS[::-1]
    fit = slices.fit([measured(reversed_currents)])
    assert fit.currents == pytest.approx(reversed_currents, abs=1e-6)


def test_slower_edge_is_found():
    fit = slices.fit([measured(edge=2 * EDGE)])
    assert fit.edge == pytest.approx(2 * EDGE, abs=1e-13)


def test_currents_at_given_edge_and_shift():
    currents = slices.currents_at([measured()], EDGE, SHIFT)
    assert currents == pytest.approx(CURRENTS, abs=1e-6)


def test_no_runs_fail():
    with pytest.raises(slices.FitError):
        slices.fit([])


def test_short_record_fails():
    time, current, boundaries = measured()
    with pytest.raises(slices.FitError):
        slices.fit([(time[:500], current[:500], boundaries)])


def test_garbled_samples_fail():
    time, current, boundaries = measured()
    current = current.copy()
    current[700] = np.nan
    with pytest.raises(slices.FitError):
        slices.fit([(time, current, boundaries)])


def test_boundaries_out_of_order_fail():
    time, current, boundaries = measured()
    with pytest.raises(slices.FitError):
        slices.fit([(time, current, boundaries[::-1])])


def test_refine_finds_moved_boundaries():
    moves = np.array([6, 4, 0, -2, 3, 0, -5, -3, -7]) * 1e-12
    time = np.arange(0.5e-9, 2.2e-9, 1e-12)
    current = slices.slice_columns(time, BOUNDARIES + moves, EDGE, 0.0) @ CURRENTS
    found = slices.refine((time, current, BOUNDARIES), EDGE, 0.0)
    assert found - BOUNDARIES == pytest.approx(moves, abs=0.6e-12)
    assert slices.currents_at([(time, current, found)], EDGE, 0.0) == pytest.approx(CURRENTS, abs=1e-5)


def test_refine_keeps_boundaries_that_fit():
    found = slices.refine(measured(), EDGE, SHIFT)
    assert found == pytest.approx(BOUNDARIES + SHIFT, abs=0.6e-12)
