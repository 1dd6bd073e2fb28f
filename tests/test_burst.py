import importlib.util

import numpy
import pytest

from revel import burst, ngspice, spectrum

ROOT = ngspice.ROOT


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


class WallRunner(ChargeRunner):
    """As ChargeRunner, but past a wall the burst is one-sided and its spectrum peaks at dc."""

    def __init__(self, zero, wall):
        super().__init__(zero)
        self.wall = wall

    def burst(self, code, vctrl, offset=0.0, rest=0.6):
        if abs(offset) > self.wall:
            self.offsets.append(offset)
            raise spectrum.NoBurst("the spectrum peaks at dc")
        return super().burst(code, vctrl, offset, rest)


@pytest.mark.parametrize("zero", [0.25, -0.25])
def test_settle_steps_back_from_an_offset_without_a_burst(zero):
    runner = WallRunner(zero, wall=0.3)
    first = runner.burst(3, 0.5)
    settled = burst.settle(runner, first, resistance=1e15, runs=10)
    assert any(abs(offset) > 0.3 for offset in runner.offsets)
    assert settled.offset == pytest.approx(zero, abs=0.01)
    assert abs(settled.extra["residual_pct"]) <= burst.SETTLE_TOLERANCE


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


def test_window_timing_follows_the_steady_clock():
    # the measured rising edge follows a whole low phase of the 62.4 MHz clock
    assert burst.CLOCK_LOW + 100e-12 == pytest.approx(burst.PERIOD / 2, abs=1e-12)
    assert burst.EDGE == pytest.approx(8.163e-9)
    assert burst.STOP == pytest.approx(11.213e-9)
    assert burst.IDLE_DELAY + 150e-12 + burst.CLOCK_LOW == pytest.approx(burst.IDLE_EDGE)
    assert burst.IDLE_DELAY + 100e-12 < 0


def test_period_charge_counts_the_falling_edge_and_the_divider():
    # 17.8 fC before the window, -3 fC in it, and 50 mV across 1 Mohm for the last 4.8126 ns
    sample = burst.Burst(1, 0.5, 0.05, None, numpy.zeros(4), numpy.zeros(4), -3e-15, 500e-15, 0.6, 0.0, 0.0,
                         charge_before=17.8e-15)
    assert burst.period_charge(sample, 1e6) == pytest.approx(14.8e-15 - 0.05 / 1e6 * 4.8126e-9, rel=1e-4)
    assert burst.period_charge(sample, 1e6) == pytest.approx(14.5594e-15, rel=1e-4)


class PeriodRunner:
    """Stands in for whole-IP runs: a fixed residue from the falling edge, a burst whose net charge
    falls with pad offset, and the divider's current through the whole run."""

    def __init__(self, residue, charge, slope, resistance, vdd=1.2):
        self.residue, self.charge, self.slope, self.resistance = residue, charge, slope, resistance
        self.vdd = vdd
        self.offsets = []

    def root(self):
        return (self.residue + self.charge) / (self.slope + burst.PERIOD / self.resistance)

    def burst(self, code, vctrl, offset=0.0, rest=0.6):
        self.offsets.append(offset)
        window = burst.STOP - burst.EDGE + 0.2e-9
        divider = offset / self.resistance
        before = self.residue - divider * (burst.STOP - window)
        charge = self.charge - self.slope * offset - divider * window
        return burst.Burst(code, vctrl, offset, None, numpy.zeros(4), numpy.zeros(4), charge, 100e-15, rest,
                           0.0, 0.0, charge_before=before)


def test_settle_balances_the_whole_period_with_a_finite_divider():
    runner = PeriodRunner(residue=3e-15, charge=2e-15, slope=2e-14, resistance=2e5)
    # the divider alone would give 0.25 V and the burst alone 0.02 V
    assert runner.root() == pytest.approx(0.04994, abs=1e-5)
    first = runner.burst(1, 0.5)
    settled = burst.settle(runner, first, resistance=2e5)
    assert settled.offset == pytest.approx(runner.root(), abs=2e-3)
    assert abs(settled.extra["residual_pct"]) <= burst.SETTLE_TOLERANCE


@pytest.mark.parametrize("residue, direction", [(5e-15, +1), (-5e-15, -1)])
def test_settle_steps_first_toward_the_root(residue, direction):
    runner = PeriodRunner(residue=residue, charge=0.0, slope=2e-14, resistance=1e6)
    first = runner.burst(1, 0.5)
    burst.settle(runner, first, resistance=1e6)
    assert (runner.offsets[1] - runner.offsets[0]) * direction > 0
    assert runner.root() * direction > 0


class TuneRunner:
    """Stands in for whole-IP runs: fc falls linearly with vctrl."""

    def __init__(self, top, slope):
        self.top, self.slope = top, slope
        self.controls = []

    def burst(self, code, vctrl, offset=0.0, rest=None):
        self.controls.append(vctrl)
        fc = self.top - self.slope * vctrl
        return burst.Burst(code, vctrl, offset, spectrum.Figures(fc, 1000.0, 30.0, 300.0), numpy.zeros(4),
                           numpy.zeros(4), 0.0, 1e-13, 0.6, 0.0, 0.0)


def test_trim_from_a_run_burst_does_not_run_it_again():
    runner = TuneRunner(9000.0, 1000.0)
    start = runner.burst(1, 0.9, 0.05, 0.6)
    runner.controls.clear()
    found = burst.trim(runner, 9, 1, 0.0, 0.05, 0.6, start=start)
    assert 0.9 not in runner.controls
    assert runner.controls[0] == pytest.approx(1.0)
    assert burst.trim_error_pct(found, 9) <= burst.TRIM_TOLERANCE * 100


def test_trim_out_of_range_returns_the_nearest_burst():
    runner = TuneRunner(9000.0, 100.0)
    found = burst.trim(runner, 9, 1, 0.5)
    assert found.vctrl == pytest.approx(burst.CONTROL_RANGE[1])
    assert burst.trim_error_pct(found, 9) == pytest.approx((8890.0 / 7987.2 - 1) * 100)


def test_out_of_reach_only_beyond_an_end_of_the_range():
    low, high = burst.CONTROL_RANGE
    assert burst.out_of_reach(low, 7500.0, 7987.2)
    assert burst.out_of_reach(high, 8500.0, 7987.2)
    assert not burst.out_of_reach(low, 8500.0, 7987.2)
    assert not burst.out_of_reach(high, 7500.0, 7987.2)
    assert not burst.out_of_reach(0.6, 7500.0, 7987.2)
    assert not burst.out_of_reach(0.6, 8500.0, 7987.2)


@pytest.mark.parametrize("start, top", [(0.1, 7600.0), (1.1, 9100.0)])
def test_trim_stops_at_an_end_whose_peak_lies_beyond_the_goal(start, top):
    runner = TuneRunner(top, 100.0)
    found = burst.trim(runner, 9, 2, start)
    assert runner.controls == [start]
    assert found.vctrl == start


def test_trim_leaves_an_end_whose_peak_lies_short_of_the_goal():
    runner = TuneRunner(8100.0, 100.0)
    found = burst.trim(runner, 9, 2, 0.1)
    assert len(runner.controls) > 1
    assert burst.trim_error_pct(found, 9) <= burst.TRIM_TOLERANCE * 100


def test_check_forced_refuses_steps_that_grow_before_the_tail():
    time = numpy.concatenate([numpy.arange(0, 1e-9, 50e-12), numpy.arange(1e-9, 2e-9, 2e-12),
                              numpy.arange(2e-9, 3e-9, 50e-12)])
    burst.check_forced("run", time, 1.1e-9, 1.6e-9, tail=0.35e-9)
    with pytest.raises(ngspice.SimulationError):
        burst.check_forced("run", time, 1.1e-9, 1.8e-9, tail=0.35e-9)
    with pytest.raises(ngspice.SimulationError):
        burst.check_forced("run", time, 1.1e-9, 1.98e-9, tail=0.1e-9)


def test_nearest_burst_in_either_order():
    runner = TuneRunner(9000.0, 1000.0)
    near, far = runner.burst(1, 1.0), runner.burst(2, 0.5)
    assert burst.nearest_burst([near, far], 9) is near
    assert burst.nearest_burst([far, near], 9) is near


def test_nearest_seed_in_either_order():
    table = {(0, 0.1): (50e-12, 0.0), (1, 0.1): (61e-12, 0.0), (2, 0.1): (70e-12, 0.0)}
    assert burst.nearest(table, 60e-12, controls=(0.1,)) == (1, 0.1)
    reordered = dict(reversed(list(table.items())))
    assert burst.nearest(reordered, 60e-12, controls=(0.1,)) == (1, 0.1)


def test_code_range_leaves_out_an_end_without_a_burst():
    assert burst.code_range([8100.0, 7200.0]) == (7200.0, 8100.0)
    assert burst.code_range([7200.0, 8100.0]) == (7200.0, 8100.0)
    assert burst.code_range([float("nan"), 8100.0]) == (8100.0, 8100.0)
    low, high = burst.code_range([float("nan"), float("nan")])
    assert low != low and high != high


def test_fine_steps_hold_the_forcing_from_start_on():
    lines = burst.fine_steps(7.913e-9).splitlines()
    assert lines[0] == "vforce force 0 sin(0 1 40000000000 7.913e-09)"
    assert lines[1:] == ["rforce force forced 1k", "cforce forced 0 1f"]


def test_reach_order_puts_the_code_whose_range_holds_the_target_first():
    middle = {0: 44e-12, 1: 53e-12, 2: 63e-12}
    # the middle of code 1's range lies near 1.1 x 53 ps
    assert burst.reach_order(middle, 58e-12) == [1, 2, 0]


def test_tap_steps_fade_the_forcing_a_tail_after_the_tap():
    lines = burst.tap_steps(7.913e-9, "xdut.xcore.t8", tail=0.35e-9).splitlines()
    assert lines[0] == f"vforce force 0 sin(0 1 {burst.FORCE_FREQUENCY:.12g} 7.913e-09)"
    assert "v(xdut.xcore.t8)" in lines[1]
    resistance = float(lines[2].split()[-1].rstrip("k")) * 1e3
    capacitance = float(lines[3].split()[-1])
    # an rc charged by a step crosses half of it after rc ln 2
    assert resistance * capacitance * numpy.log(2) == pytest.approx(0.35e-9, rel=1e-4)
    assert lines[-1] == "cforce forced 0 1f"


def test_forced_until_finds_the_first_long_step_after_start():
    time = numpy.concatenate([numpy.arange(0, 1e-9, 50e-12), numpy.arange(1e-9, 2e-9, 2e-12),
                              numpy.arange(2e-9, 3e-9, 50e-12)])
    assert burst.forced_until(time, 1.1e-9) == pytest.approx(2.05e-9)
    assert burst.forced_until(time[:-20], 1.1e-9) == pytest.approx(time[-21])
    assert burst.forced_until(time, 0.2e-9) == pytest.approx(0.25e-9)


def seed_delay(code, vctrl):
    """Mean stage delay of a code, convex in vctrl as the seeds are: 44 ps at code 0, 10 ps a code."""
    return (44e-12 + 10e-12 * code) * (1 + 0.25 * (vctrl - 0.6) + 0.32 * (vctrl - 0.6) ** 2)


class SeedRunner:
    """Stands in for seed runs of clock_rx and pulse_core, with a skew that grows with code."""

    def __init__(self):
        self.runs = []

    def seed(self, codes=(), controls=(0.1, 0.6, 1.1), fine=True, runs=None):
        table = {}
        for code, vctrl in runs if runs is not None else [(code, vctrl) for code in codes for vctrl in controls]:
            self.runs.append((code, vctrl))
            table[code, vctrl] = (seed_delay(code, vctrl), (code - 2.5) * 1e-12, [])
        return table


@pytest.mark.parametrize("channels", [[5], [9], [5, 9]])
def test_seed_near_gives_the_candidates_of_a_full_table(channels):
    targets = [burst.target_delay(channel) for channel in channels]
    full = SeedRunner().seed(range(8))
    runner = SeedRunner()
    near = burst.seed_near(runner, targets)
    assert len(runner.runs) < 24
    for target in targets:
        assert burst.candidates(near, target) == burst.candidates(full, target)
        assert burst.candidates(near, target)


# mean stage delay at vctrl 0.6 V of codes 0 to 7 (ps), from seed runs of burst_ch5 at each corner
# on the drawn core, not linear in code
MIDDLE_SEEDS = {
    "tt": [44.23, 53.04, 63.49, 73.07, 83.28, 93.57, 103.82, 113.65],
    "ss": [68.03, 83.88, 102.58, 119.71, 137.7, 155.82, 173.83, 191.09],
    "ff": [29.37, 34.4, 40.4, 45.9, 51.85, 57.84, 63.83, 69.56],
    "sf": [43.05, 51.39, 61.53, 70.87, 80.9, 90.97, 101.03, 110.68],
    "fs": [45.55, 54.75, 65.56, 75.43, 85.87, 96.42, 106.91, 116.98],
}


class CornerRunner(SeedRunner):
    """Seeds with a corner's middle delays and the vctrl shape of seed_delay."""

    def __init__(self, corner):
        super().__init__()
        self.middle = MIDDLE_SEEDS[corner]

    def seed(self, codes=(), controls=(0.1, 0.6, 1.1), fine=True, runs=None):
        table = {}
        for code, vctrl in runs if runs is not None else [(code, vctrl) for code in codes for vctrl in controls]:
            self.runs.append((code, vctrl))
            table[code, vctrl] = (self.middle[code] * 1e-12 * seed_delay(0, vctrl) / seed_delay(0, 0.6), (code - 2.5) * 1e-12, [])
        return table


@pytest.mark.parametrize("corner", sorted(MIDDLE_SEEDS))
def test_middle_estimates_lie_within_a_percent_of_the_seeds(corner):
    _, middle = burst.middle_estimates(CornerRunner(corner))
    for code, value in middle.items():
        assert value == pytest.approx(MIDDLE_SEEDS[corner][code] * 1e-12, rel=0.01)


@pytest.mark.parametrize("corner", sorted(MIDDLE_SEEDS))
def test_seed_near_gives_the_candidates_of_a_full_table_at_every_corner(corner):
    targets = [burst.target_delay(channel) for channel in (5, 9)]
    full = CornerRunner(corner).seed(range(8))
    for chosen in ([targets[0]], [targets[1]], targets):
        runner = CornerRunner(corner)
        near = burst.seed_near(runner, chosen)
        assert len(runner.runs) < 8 + 2 * len({code for code, _ in near})
        for target in chosen:
            assert burst.candidates(near, target) == burst.candidates(full, target)


def test_seed_near_keeps_the_nearest_code_of_a_target_out_of_reach():
    target = 30e-12
    full = SeedRunner().seed(range(8))
    near = burst.seed_near(SeedRunner(), [target])
    assert burst.candidates(near, target) == []
    assert burst.nearest(near, target) == burst.nearest(full, target) == (0, 0.1)


def test_curve_control_scales_the_seed_curve_to_the_burst():
    curve = [(0.1, 52e-12), (0.6, 62e-12), (1.1, 72e-12)]
    # at 0.5 V the curve gives 60 ps; a burst 10 % under the goal needs 54 ps, found at 0.2 V
    assert burst.curve_control(curve, 0.5, 0.9 * 7987.2, 7987.2) == pytest.approx(0.2, abs=1e-3)
    assert burst.curve_control(curve, 0.5, 7987.2, 7987.2) == pytest.approx(0.5, abs=1e-3)
    assert burst.curve_control(curve, 0.5, 2 * 7987.2, 7987.2) == pytest.approx(burst.CONTROL_RANGE[1])


class DelayRunner(TuneRunner):
    """Stands in for whole-IP runs: fc is a fixed share of the seeds' half-period."""

    def __init__(self, gain):
        super().__init__(0.0, 0.0)
        self.gain = gain

    def burst(self, code, vctrl, offset=0.0, rest=None):
        self.controls.append(vctrl)
        fc = self.gain / (2 * seed_delay(code, vctrl)) / 1e6
        return burst.Burst(code, vctrl, offset, spectrum.Figures(fc, 1000.0, 30.0, 300.0), numpy.zeros(4),
                           numpy.zeros(4), 0.0, 1e-13, 0.6, 0.0, 0.0)


def test_trim_along_the_seed_curve_lands_in_one_step():
    table = SeedRunner().seed([2])
    runner = DelayRunner(0.91)
    found = burst.trim(runner, 5, 2, 1.0, curve=burst.seed_curve(table, 2))
    assert len(runner.controls) == 2
    assert burst.trim_error_pct(found, 5) <= burst.TRIM_TOLERANCE * 100
    plain = DelayRunner(0.91)
    burst.trim(plain, 5, 2, 1.0)
    assert len(plain.controls) > 2


def test_function_bench_takes_its_gain_at_its_own_point():
    spec = importlib.util.spec_from_file_location("function_bench", ROOT / "benches" / "function.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    table = {(1, 0.1): (50e-12, 0.0, []), (1, 0.6): (52e-12, 0.0, []), (1, 1.1): (60e-12, 0.0, []),
             (2, 0.6): (70e-12, 0.0, [])}
    # 51 ps halfway between the first two seeds, and a peak at 8000 MHz: 8e9 x 2 x 51e-12
    assert bench.seed_gain(table, 1, 0.35, 8000.0) == pytest.approx(0.816)
    assert bench.seed_gain(table, 1, 0.85, 8000.0) == pytest.approx(8e9 * 2 * 56e-12)


def test_function_bench_picks_a_start_inside_the_vctrl_range_first():
    spec = importlib.util.spec_from_file_location("function_bench", ROOT / "benches" / "function.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    # 60 ps lies 1 % under code 2's fastest seed, inside the 3 % slack, and inside code 1's range;
    # code 2 is the better balanced, but its start is pinned at 0.1 V
    table = {(1, 0.1): (55e-12, 2e-12, []), (1, 0.6): (57e-12, 2e-12, []), (1, 1.1): (68e-12, 2e-12, []),
             (2, 0.1): (60.6e-12, 0.0, []), (2, 0.6): (63e-12, 0.0, []), (2, 1.1): (75e-12, 0.0, [])}
    assert [code for code, _ in burst.candidates(table, 60e-12)] == [2, 1]
    code, vctrl = bench.pick(table, 60e-12)
    assert code == 1 and 0.6 < vctrl < 1.1


def test_function_bench_forces_the_rising_edges_only():
    spec = importlib.util.spec_from_file_location("function_bench", ROOT / "benches" / "function.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    sources = [line for line in bench.force_lines().splitlines() if line.startswith("vforce")]
    starts = [float(line.split()[-2]) for line in sources]
    assert starts == pytest.approx([edge - burst.FORCE_LEAD for edge in bench.RISES])
    assert all(not (start - 0.3e-9 < fall < start + 1e-9) for fall in bench.FALLS for start in starts)
