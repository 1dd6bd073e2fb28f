import numpy
import pytest

from revel import burst, ngspice


def ramp_taps(delay_rise, delay_fall, level=1.2):
    time = numpy.arange(0, 4e-9, 0.5e-12)
    taps, moment = [], 2.0e-9
    for index in range(9):
        if index:
            moment += delay_rise if index % 2 == 0 else delay_fall
        edge = numpy.clip((time - moment) / 20e-12 + 0.5, 0, 1) * level
        taps.append(edge if index % 2 == 0 else level - edge)
    return time, taps


def test_crossing_interpolates_and_keeps_direction():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = numpy.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert burst.crossing(time, volts, 0.25, True, -1) == pytest.approx(0.25)
    assert burst.crossing(time, volts, 0.25, False, -1) == pytest.approx(1.75)
    assert burst.crossing(time, volts, 0.25, True, 1.5) == pytest.approx(2.25)


def test_crossing_missing_is_an_error():
    with pytest.raises(ngspice.SimulationError):
        burst.crossing(numpy.array([0.0, 1.0]), numpy.array([0.0, 0.1]), 0.5, True, -1)


def test_stage_delays_separate_rise_and_fall():
    time, taps = ramp_taps(70e-12, 50e-12)
    _, rises, falls = burst.stage_delays(time, taps, 0.6, 2.1e-9)
    assert rises == pytest.approx([70e-12] * 4, abs=0.2e-12)
    assert falls == pytest.approx([50e-12] * 4, abs=0.2e-12)
    time, taps = ramp_taps(50e-12, 70e-12)
    _, rises, falls = burst.stage_delays(time, taps, 0.6, 2.1e-9)
    assert rises.mean() < falls.mean()


def test_bracket_picks_the_best_code_in_either_order():
    inside, edge = (7900.0, 8100.0), (7980.0, 8500.0)
    expected = min(8100 - 7987.2, 7987.2 - 7900) / 7987.2 * 100
    assert burst.bracket_pct([inside, edge], 7987.2) == pytest.approx(expected)
    assert burst.bracket_pct([edge, inside], 7987.2) == pytest.approx(expected)


def test_bracket_is_negative_when_no_code_reaches():
    assert burst.bracket_pct([(8100.0, 8500.0), (8600.0, 9000.0)], 7987.2) == pytest.approx(-112.8 / 7987.2 * 100)
    with pytest.raises(ValueError):
        burst.bracket_pct([], 7987.2)


def test_overlap_sign():
    assert burst.overlap_pct((8000.0, 9000.0), (7500.0, 8200.0)) > 0
    assert burst.overlap_pct((8000.0, 9000.0), (7000.0, 7900.0)) < 0


def test_candidates_prefer_the_balanced_code_in_either_order():
    table = {
        (2, 0.1): (55e-12, 1e-12), (2, 0.6): (60e-12, 4e-12), (2, 1.1): (70e-12, 9e-12),
        (3, 0.1): (58e-12, 0.5e-12), (3, 0.6): (62e-12, 1e-12), (3, 1.1): (72e-12, 2e-12),
        (4, 0.1): (80e-12, 0.0), (4, 0.6): (85e-12, 0.0), (4, 1.1): (95e-12, 0.0),
    }
    target = 61e-12
    found = burst.candidates(table, target)
    assert [code for code, _ in found] == [3, 2]
    assert 0.1 < found[0][1] < 0.6
    swapped = {(5 - code if code in (2, 3) else code, vctrl): value for (code, vctrl), value in table.items()}
    assert [code for code, _ in burst.candidates(swapped, target)] == [2, 3]


def test_next_control_moves_toward_the_goal():
    assert burst.next_control([(0.5, 8200.0, None)], 7987.2) == pytest.approx(0.6)
    assert burst.next_control([(0.5, 7800.0, None)], 7987.2) == pytest.approx(0.4)
    step = burst.next_control([(0.5, 8200.0, None), (0.6, 8000.0, None)], 7987.2)
    assert step == pytest.approx(0.6 + 12.8 * 0.1 / 200)
    assert burst.next_control([(1.1, 8200.0, None)], 7987.2) is None


class ChargeRunner:
    """Stands in for whole-IP runs: net charge falls with pad offset along a bent curve."""

    def __init__(self, zero, vdd=1.2):
        self.zero = zero
        self.vdd = vdd
        self.offsets = []

    def burst(self, code, vctrl, offset=0.0, rest=0.6):
        self.offsets.append(offset)
        share = 0.5 * numpy.tanh((self.zero - offset) / 0.15)
        figures = None
        return burst.Burst(code, vctrl, offset, figures, numpy.zeros(4), numpy.zeros(4),
                           share * 1e-12, 1e-12, rest, 0.0, 0.0)


@pytest.mark.parametrize("zero", [0.25, -0.12])
def test_settle_finds_a_bent_root_on_either_side(zero):
    runner = ChargeRunner(zero)
    first = runner.burst(3, 0.5)
    settled = burst.settle(runner, first, resistance=1e15)
    assert abs(settled.extra["residual_pct"]) <= burst.SETTLE_TOLERANCE
    assert settled.offset == pytest.approx(zero, abs=0.01)
    assert len(runner.offsets) <= 1 + burst.SETTLE_RUNS


def test_settle_reports_the_residual_when_runs_run_out():
    runner = ChargeRunner(0.25)
    first = runner.burst(3, 0.5)
    settled = burst.settle(runner, first, resistance=1e15, runs=1)
    assert abs(settled.extra["residual_pct"]) > burst.SETTLE_TOLERANCE


def test_settle_stops_at_the_rail_when_no_offset_balances():
    runner = ChargeRunner(0.9)
    first = runner.burst(3, 0.5)
    settled = burst.settle(runner, first, resistance=1e15)
    assert settled.offset == pytest.approx(runner.vdd - 0.6 - burst.RAIL_MARGIN)
    assert settled.extra["residual_pct"] > burst.SETTLE_TOLERANCE


def test_bracket_skips_a_code_without_bursts():
    ranges = [(float("nan"), float("nan")), (6000.0, 7000.0)]
    assert burst.bracket_pct(ranges, 6500.0) == pytest.approx(500 / 6500 * 100)
    with pytest.raises(ValueError):
        burst.bracket_pct([(float("nan"), float("nan"))], 6500.0)
