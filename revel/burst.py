import math
import os
import sys
from dataclasses import dataclass, field

import numpy

from revel import ngspice, spectrum

CHANNELS_MHZ = {5: 6489.6, 9: 7987.2}
PERIOD = 1 / 62.4e6
CONTROL_RANGE = (0.1, 1.1)
TAPS = [f"t{index}" for index in range(9)]

# clk through 50 ohm onto 100 fF, vctrl through 10 kohm, the trims at 0 until the deck sets them
STIMULUS = """vclock clock_source 0 pulse({vdd} 0 {clock_delay} 100p 100p {clock_low} {clock_period})
rclock clock_source clk 50
cclock clk 0 100f
vcontrol control_source 0 {vctrl}
rcontrol control_source vctrl 10k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
"""


def tap_nodes(prefix):
    """Tap nodes under an instance prefix: t0 is a port of pulse_core, t1 to t8 lie inside it."""
    return [f"{prefix}t0"] + [f"{prefix}xcore.{tap}" for tap in TAPS[1:]]

# The clock starts high and falls once before the measured rising edge, with the low phase of steady
# operation, so that the falling edge clamps the off trim plates and the line recovers as it does
# every period.
CLOCK_DELAY = 0.1e-9
CLOCK_LOW = 7.913e-9
EDGE = CLOCK_DELAY + 100e-12 + CLOCK_LOW + 50e-12
STOP = EDGE + 3.05e-9

# first burst after a stop with the clock idle low. A negative delay starts the clock pulse inside
# its low phase, so the operating point is taken with clk low and the measured edge is the first.
IDLE_EDGE = 0.3e-9
IDLE_STOP = IDLE_EDGE + 3.05e-9
IDLE_DELAY = IDLE_EDGE - 150e-12 - CLOCK_LOW

# ngspice may take 200 ps steps through the quiet low phase. From just before the clock's rising
# ramp, which starts 50 ps before the edge, a 40 GHz sine on an isolated rc holds the step near
# 2.5 ps. Against 2 ps steps that moves the peak by -0.02 % and saves a tenth of a burst's run time.
QUIET_STEP = 200e-12
FORCE_FREQUENCY = 40e9
FORCE_LEAD = 60e-12

# the direct operating point fails on the extracted core and falls back to gmin stepping, so
# noopiter goes there at once
TRAN_OPTIONS = "method=gear reltol=1e-4 noopiter"

# a run ends its own forced steps BURST_TAIL after t8 rises, once the port only decays
BURST_TAIL = 0.35e-9
# a step longer than this ends a stretch of forced steps
FORCED_STEP = 5e-12

# seed runs end once t8 has crossed at the slowest code and corner
SEED_STOP = EDGE + 2e-9

# seeding near a target: the middle of a code's delay range against its delay at the middle
# point, and the margin on a range scaled from a seeded code's
MIDDLE_CONTROL = 0.6
ANCHOR_CODES = (0, 1, 7)
REACH = 1.1
RANGE_MARGIN = 0.05

SEARCH_RUNS = 8
TRIM_TOLERANCE = 1e-3
RETRIM_ROUNDS = 2
SETTLE_RUNS = 6
SETTLE_TOLERANCE = 1.0  # % of the burst's absolute charge
RAIL_MARGIN = 0.02
SEED_GAIN = 0.96


def log(message):
    print(message, file=sys.stderr)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def drive_code(process=None):
    """Drive code of a process corner, from the project's table."""
    process = process or os.environ["SIGNOFF_PROCESS"]
    table = {}
    for line in (ngspice.ROOT / "benches" / "drive_code.txt").read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            table[words[0]] = int(words[1])
    if process not in table:
        raise ngspice.SimulationError(f"no drive code for process {process} in benches/drive_code.txt")
    return table[process]


def parameters(code, vctrl, period=16.026e-9, low=CLOCK_LOW, drive=None, delay=CLOCK_DELAY):
    drive = drive_code() if drive is None else drive
    trim = " ".join(f"trim_bit{bit}={value}" for bit, value in enumerate(bits(code)))
    strength = " ".join(f"drive_bit{bit}={(drive >> bit) & 1}" for bit in range(2))
    return (f".param vctrl={vctrl:.6g} {trim} {strength} clock_delay={delay:.6g} clock_low={low:.6g} "
            f"clock_period={period:.6g}")


def fine_steps(start):
    """Netlist lines that hold ngspice's time step near a tenth of the forcing period (2.5 ps at
    40 GHz) from start on."""
    return "\n".join([f"vforce force 0 sin(0 1 {FORCE_FREQUENCY:.12g} {start:.12g})",
                      "rforce force forced 1k",
                      "cforce forced 0 1f"])


def reach_order(middle, target):
    """Codes by how near the middle of their vctrl range, estimated from their delay at the middle
    point, lies to a target delay."""
    return sorted(middle, key=lambda code: abs(math.log(middle[code] * REACH / target)))


def tap_steps(start, tap, tail=BURST_TAIL, frequency=FORCE_FREQUENCY):
    """Netlist lines that hold ngspice's time step near a tenth of the forcing period from start
    until tail after the tap's next rising crossing of vdd/2. The tap reaches an rc of time
    constant tail / ln 2 through a controlled source, so it carries no load, and the rc's
    crossing of vdd/2 fades the forcing sine out over a few of its periods."""
    return "\n".join([
        f"vforce force 0 sin(0 1 {frequency:.12g} {start:.12g})",
        f"blate late 0 v=v({tap})",
        "rlate late lated 1k",
        f"clate lated 0 {tail / math.log(2) / 1e3:.6g}",
        "bgate released 0 v=v(force)*0.5*(1-tanh((v(lated)-{vdd/2})/0.02))",
        "rforce released forced 1k",
        "cforce forced 0 1f",
    ])


def forced_until(time, start, step=FORCED_STEP):
    """End of the stretch of short steps that holds start: the first sample after start that
    follows a step longer than step."""
    long = numpy.flatnonzero((numpy.diff(time) > step) & (time[1:] > start))
    return time[long[0] + 1] if len(long) else time[-1]


def check_forced(name, time, edge, last, tail=BURST_TAIL):
    """A run whose forced steps end before 0.9 of the tail past the last tap's crossing is an error."""
    held = forced_until(time, edge)
    if held < last + 0.9 * tail:
        raise ngspice.SimulationError(f"{name}: the forced steps ended {(held - last) * 1e12:.0f} ps "
                                      f"after the last tap, short of {tail * 1e12:.0f} ps")


def crossing(time, volts, level, rising, after):
    """Time of the first crossing of level in the given direction after a time, linearly interpolated."""
    above = volts > level
    edges = numpy.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if not len(edges):
        raise ngspice.SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after * 1e9:.3f} ns")
    index = edges[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + share * (time[index + 1] - time[index])


def stage_delays(time, taps, level, edge):
    """Rise and fall delays of stages 1 to 8 on a rising clock edge: even taps rise, odd taps fall."""
    moments = [crossing(time, tap, level, index % 2 == 0, edge - 0.3e-9) for index, tap in enumerate(taps)]
    delays = numpy.diff(moments)
    rises, falls = delays[1::2], delays[0::2]
    return moments, rises, falls


@dataclass
class Burst:
    code: int
    vctrl: float
    offset: float
    figures: spectrum.Figures
    rises: numpy.ndarray
    falls: numpy.ndarray
    charge: float
    charge_abs: float
    rest: float
    energy: float
    idle_power: float
    gate_width: float = float("nan")
    extra: dict = field(default_factory=dict)
    charge_before: float = 0.0
    trace: tuple = ()

    @property
    def skew_ps(self):
        return (self.rises.mean() - self.falls.mean()) * 1e12

    @property
    def net_charge_pct(self):
        return 100 * self.charge / self.charge_abs


class Runner:
    """Whole-IP burst runs in one run folder, numbered as they go."""

    def __init__(self, centre=False):
        self.header, self.netlist, self.folder = ngspice.environment()
        self.vdd = supply()
        self.count = 0
        self.centre = centre

    def name(self, stem):
        self.count += 1
        return f"{stem}_{self.count:02d}"

    def burst(self, code, vctrl, offset=0.0, rest=None, idle_low=False, spectral=True, drive=None):
        """One burst at a pad offset from rest. The clock starts high and falls once before the
        measured rising edge; with idle_low it starts low and the measured edge is its first.
        Without spectral the burst carries its trace and no spectrum figures, for a burst whose
        peak may lie in the low band. The drive code is the process's own from the table unless
        one is given."""
        name = self.name("burst")
        probes = ["v(port)", "v(pad)", "i(vsupply)"] + [f"v({node})" for node in tap_nodes("xdut.")]
        if self.centre:
            probes += ["v(xdut.xcore.e4)", "v(xdut.xcore.e5)"]
        initial = f".ic v(coupled)={rest + offset:.6f}" if offset else ""
        if idle_low:
            edge, stop = IDLE_EDGE, IDLE_STOP
            clock = parameters(code, vctrl, drive=drive, delay=IDLE_DELAY)
        else:
            edge, stop = EDGE, STOP
            clock = parameters(code, vctrl, drive=drive)
        body = f"""
{clock}
.include {ngspice.ROOT / 'benches' / 'fixture.spice'}
{tap_steps(edge - FORCE_LEAD, tap_nodes('xdut.')[-1])}
{initial}
.options {TRAN_OPTIONS}
.tran 1p {stop:.6g} 0 {QUIET_STEP:.6g}
.control
set num_threads=1
run
wrdata {name}.txt {' '.join(probes)}
.endc
"""
        ngspice.run(ngspice.deck(f"revel burst {name}", body, self.header, self.netlist), self.folder, name)
        time, vectors = ngspice.read_columns(self.folder / f"{name}.txt", len(probes))
        moments, rises, falls = stage_delays(time, vectors[3:12], self.vdd / 2, edge)
        check_forced(name, time, edge, moments[-1])
        port, pad, current = vectors[:3]
        figures = spectrum.measure(time, port, edge) if spectral else None
        flow = port / 50
        inside = time >= edge - 0.2e-9
        charge = numpy.trapezoid(flow[inside], time[inside])
        charge_abs = numpy.trapezoid(numpy.abs(flow[inside]), time[inside])
        split = numpy.count_nonzero(~inside) + 1
        before = numpy.trapezoid(flow[:split], time[:split])
        energy = -self.vdd * numpy.trapezoid(current, time)
        idle = -self.vdd * current[time > stop - 0.2e-9].mean()
        burst = Burst(code, vctrl, offset, figures, rises, falls, charge, charge_abs, pad[0] - offset, energy, idle,
                      charge_before=before, trace=(time, port, edge))
        if self.centre:
            # the centre segment conducts while both of its gates, e4 and e5, are high
            start = crossing(time, vectors[12], self.vdd / 2, True, edge)
            burst.gate_width = crossing(time, vectors[13], self.vdd / 2, False, start) - start
        peak = f"fc {figures.fc_mhz:.1f} MHz" if spectral else "spectrum not taken"
        log(f"{name}: code {code}{'' if drive is None else f' drive {drive}'} vctrl {vctrl:.4f} offset {offset * 1e3:+.2f} mV{' idle low' if idle_low else ''}: "
            f"{peak}, skew {burst.skew_ps:+.2f} ps, net charge {burst.net_charge_pct:+.2f} %, "
            f"before the window {before * 1e15:+.2f} fC")
        return burst

    def seed(self, codes=(), controls=(0.1, 0.6, 1.1), fine=True, runs=None):
        """Mean stage delay, rise-fall skew and tap crossing times of clock_rx and pulse_core alone,
        per code and vctrl, or per (code, vctrl) of runs. Fine steps end BURST_TAIL after t8 rises,
        as in a burst. Without them a run takes under half the time, and the mean delay moves by
        about 0.05 % and the skew by about 0.2 ps, which suits a search's starting point."""
        name = self.name("seed")
        if runs is None:
            runs = [(code, vctrl) for code in codes for vctrl in controls]
        lines = []
        for index, (code, vctrl) in enumerate(runs):
            for bit, value in enumerate(bits(code)):
                lines.append(f"alter vtrim{bit} dc={value * self.vdd:.4f}")
            lines.append(f"alter vcontrol dc={vctrl:.4f}")
            lines.append(f"tran 1p {SEED_STOP:.6g} 0 {QUIET_STEP:.6g}")
            lines.append(f"wrdata {name}_{index}.txt " + " ".join(f"v({node})" for node in tap_nodes("")))
            lines.append("destroy all")
        body = f"""
{parameters(0, 0.1)}
{STIMULUS}vdrive0 drive0 0 {{vdd*drive_bit0}}
vdrive1 drive1 0 {{vdd*drive_bit1}}
vsupply vdd 0 {{vdd}}
xclock clk t0 vdd 0 clock_rx
xfilter vctrl 0 ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 drive0 drive1 pad vdd 0 pulse_core
vpad pad 0 {{vdd/2}}
{tap_steps(EDGE - FORCE_LEAD, tap_nodes('')[-1]) if fine else ""}
.options {TRAN_OPTIONS}
.control
set num_threads=1
{chr(10).join(lines)}
.endc
"""
        ngspice.run(ngspice.deck(f"revel seed {name}", body, self.header, self.netlist, top=False), self.folder, name)
        table = {}
        for index, (code, vctrl) in enumerate(runs):
            time, taps = ngspice.read_columns(self.folder / f"{name}_{index}.txt", len(TAPS))
            moments, rises, falls = stage_delays(time, taps, self.vdd / 2, EDGE)
            if fine:
                check_forced(f"{name}_{index}", time, EDGE, moments[-1])
            table[code, vctrl] = (numpy.concatenate([rises, falls]).mean(), rises.mean() - falls.mean(), moments)
        return table

    def thevenin(self, rest):
        """Resistance seen at the pad between bursts, from two operating points with the clock high."""
        name = self.name("thevenin")
        body = f"""
{parameters(0, 0.6)}
vclock clk 0 {{vdd}}
vcontrol vctrl 0 {{vctrl}}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vdrive0 drive0 0 {{vdd*drive_bit0}}
vdrive1 drive1 0 {{vdd*drive_bit1}}
vsupply vdd 0 {{vdd}}
xdut clk vctrl trim0 trim1 trim2 drive0 drive1 pad vdd 0 revel
vpad pad 0 {rest:.6f}
.control
set num_threads=1
dc vpad {rest - 0.02:.6f} {rest + 0.02:.6f} 0.04
print i(vpad)
.endc
"""
        output = ngspice.run(ngspice.deck(f"revel thevenin {name}", body, self.header, self.netlist), self.folder, name)
        currents = [float(value) for value in _printed(output, "i(vpad)")]
        if len(currents) != 2 or currents[0] == currents[1]:
            raise ngspice.SimulationError("pad resistance: the two operating points were not printed")
        return 0.04 / abs(currents[1] - currents[0])


def _printed(output, vector):
    values = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].isdigit():
            values.append(words[2])
    return values


def period_charge(burst, resistance, span=STOP):
    """Net charge into the coupling capacitor over one 62.4 MHz period. The run of length span holds
    the falling clock edge, the low phase and the burst, each with the divider's current at the
    burst's pad offset; the divider alone carries the rest of the period, with the clock high."""
    return burst.charge_before + burst.charge - burst.offset / resistance * (PERIOD - span)


def trim_error_pct(burst, channel):
    return abs(burst.figures.fc_mhz / CHANNELS_MHZ[channel] - 1) * 100


def code_range(ends):
    """(low, high) centre frequency of a code from the bursts at its vctrl ends; an end that gave no
    burst (nan) is left out, and a code with none has a range of nan."""
    valid = [fc for fc in ends if fc == fc]
    if not valid:
        return float("nan"), float("nan")
    return min(valid), max(valid)


def bracket_pct(ranges, goal):
    """Margin of the best code: how far the goal lies inside a code's (low, high) range, in % of the goal.
    Negative when no range holds it."""
    ranges = [(low, high) for low, high in ranges if low == low and high == high]
    if not ranges:
        raise ValueError("no code gave a burst")
    return max(min(high - goal, goal - low) for low, high in ranges) / goal * 100


def overlap_pct(faster, slower):
    """Overlap of two adjacent codes' (low, high) ranges, in % of the shared edge; negative is a gap."""
    return (slower[1] - faster[0]) / ((slower[1] + faster[0]) / 2) * 100


def target_delay(channel, gain=SEED_GAIN):
    return gain / (2 * CHANNELS_MHZ[channel] * 1e6)


def nearest(table, target, controls=(0.1, 0.6, 1.1)):
    """The seeded code and vctrl whose delay lies closest to the target, for a channel that no code brackets."""
    code, vctrl = min(((code, vctrl) for code, vctrl in table if vctrl in controls), key=lambda key: abs(table[key][0] - target))
    return code, vctrl


def candidates(table, target, controls=(0.1, 0.6, 1.1)):
    """Codes whose seeded delay range holds the target, best balanced first, each with a first vctrl."""
    found = []
    codes = sorted({code for code, _ in table})
    for code in codes:
        delays = [table[code, vctrl][0] for vctrl in controls]
        skews = [table[code, vctrl][1] for vctrl in controls]
        low, high = min(delays), max(delays)
        if not (low * 0.97 <= target <= high * 1.03):
            continue
        order = numpy.argsort(delays)
        start = float(numpy.interp(target, numpy.array(delays)[order], numpy.array(controls)[order]))
        skew = float(numpy.interp(start, controls, skews))
        found.append((abs(skew), code, min(max(start, CONTROL_RANGE[0]), CONTROL_RANGE[1])))
    return [(code, start) for _, code, start in sorted(found)]


def middle_estimates(runner, fine=False):
    """Seed table at the middle point for ANCHOR_CODES, and every code's delay there, interpolated
    in code between them. Each code adds one trim unit, so the delay is nearly linear in code, and
    the estimates lay within 0.8 % of seeds of every code at the five corners."""
    table = runner.seed(ANCHOR_CODES, controls=(MIDDLE_CONTROL,), fine=fine)
    anchors = [table[code, MIDDLE_CONTROL][0] for code in ANCHOR_CODES]
    return table, {code: float(numpy.interp(code, ANCHOR_CODES, anchors)) for code in range(8)}


def seed_missing(runner, table, codes, fine=False, controls=(0.1, MIDDLE_CONTROL, 1.1)):
    """Seeds every code at every control point that the table lacks, in one deck."""
    runs = [(code, vctrl) for code in codes for vctrl in controls if (code, vctrl) not in table]
    if runs:
        table.update(runner.seed(runs=runs, fine=fine))


def seed_near(runner, targets, fine=False, ends=(0.1, 1.1)):
    """Seed table of the codes whose vctrl range may hold one of the target delays. The code nearest
    each target, by the middle estimates, is seeded at every point. Another code is seeded too
    where its range, scaled from the nearest seeded code's, comes within RANGE_MARGIN of a target's
    candidate window. Only codes seeded at every point are returned."""
    controls = (ends[0], MIDDLE_CONTROL, ends[1])
    table, middle = middle_estimates(runner, fine)
    near = sorted({reach_order(middle, target)[0] for target in targets})
    seed_missing(runner, table, near, fine, controls)
    middle.update({code: table[code, MIDDLE_CONTROL][0] for code in near})

    # each unseeded code takes the end ratios of the nearest seeded code
    ratios = {code: [table[code, vctrl][0] / middle[code] for vctrl in ends] for code in near}
    more = []
    for code in sorted(set(range(8)) - set(near)):
        low, high = ratios[min(near, key=lambda seeded: abs(seeded - code))]
        shortest = middle[code] * min(low, high) * 0.97 * (1 - RANGE_MARGIN)
        longest = middle[code] * max(low, high) * 1.03 * (1 + RANGE_MARGIN)
        if any(shortest <= target <= longest for target in targets):
            more.append(code)
    seed_missing(runner, table, more, fine, controls)
    seeded = set(near) | set(more)
    return {key: value for key, value in table.items() if key[0] in seeded}


def seed_curve(table, code):
    """(vctrl, mean stage delay) of one code's seeds, in vctrl order."""
    return sorted((vctrl, value[0]) for (seeded, vctrl), value in table.items() if seeded == code)


def search(runner, channel, table, tolerance=TRIM_TOLERANCE):
    """The working code and vctrl: among codes that bracket the channel, the best balanced one,
    with vctrl moved by secant steps until the spectral peak is within tolerance of the channel.
    Where no code gets there, the burst nearest the channel is returned, and its trim error shows it."""
    tried, found = [], []
    for code, start in candidates(table, target_delay(channel))[:3]:
        burst = trim(runner, channel, code, start, tolerance=tolerance, curve=seed_curve(table, code))
        if burst is None:
            tried.append(code)
            continue
        if trim_error_pct(burst, channel) <= tolerance * 100:
            return burst
        found.append(burst)
        tried.append(code)
    if not found:
        raise Unreached(channel, tried)
    return nearest_burst(found, channel)


def nearest_burst(bursts, channel):
    return min(bursts, key=lambda burst: trim_error_pct(burst, channel))


def trim(runner, channel, code, vctrl, offset=0.0, rest=None, tolerance=TRIM_TOLERANCE, start=None, curve=None):
    """Secant steps of vctrl at one code and pad offset until the peak is on the channel. Returns the
    burst nearest the channel, which misses the tolerance when vctrl runs out of range or steps, or
    None when no run gave a burst. A start burst already run at this code and offset is the first point.
    With the code's seed curve the first step follows it, scaled to the first burst."""
    goal = CHANNELS_MHZ[channel]
    points = []
    if start is not None:
        vctrl = start.vctrl
    for _ in range(SEARCH_RUNS):
        if start is not None and not points:
            burst = start
        else:
            try:
                burst = runner.burst(code, vctrl, offset, rest)
            except spectrum.NoBurst as reason:
                log(f"code {code} vctrl {vctrl:.4f}: no burst ({reason})")
                break
        points.append((vctrl, burst.figures.fc_mhz, burst))
        if abs(burst.figures.fc_mhz / goal - 1) <= tolerance or out_of_reach(vctrl, burst.figures.fc_mhz, goal):
            break
        vctrl = next_control(points, goal, curve)
        if vctrl is None:
            break
    if not points:
        return None
    return nearest_burst([point[2] for point in points], channel)


def out_of_reach(vctrl, fc, goal):
    """True for a burst at an end of the vctrl range whose peak lies beyond the goal on the side
    that vctrl cannot reach: fc falls as vctrl rises, and barely moves below 0.5 V."""
    return (vctrl <= CONTROL_RANGE[0] and fc < goal) or (vctrl >= CONTROL_RANGE[1] and fc > goal)


def curve_control(curve, vctrl, fc, goal):
    """vctrl at which a burst at fc from vctrl reaches the goal, along a seed curve of (vctrl, delay):
    a parabola through three seeds (a line through two), scaled so that it passes through the burst."""
    controls, delays = (numpy.array(values) for values in zip(*curve))
    shape = numpy.polyfit(controls, delays, min(len(curve) - 1, 2))
    grid = numpy.linspace(CONTROL_RANGE[0], CONTROL_RANGE[1], 2001)
    wanted = numpy.polyval(shape, vctrl) * fc / goal
    return float(grid[numpy.argmin(numpy.abs(numpy.polyval(shape, grid) - wanted))])


def next_control(points, goal, curve=None):
    """Secant step on fc(vctrl); from one point, a step along the seed curve, or without one 0.1 V toward
    the goal (fc falls as vctrl rises)."""
    if len(points) == 1 and curve is not None and len(curve) > 1:
        vctrl, fc, _ = points[0]
        step = max(min(curve_control(curve, vctrl, fc, goal) - vctrl, 0.3), -0.3)
    elif len(points) == 1:
        vctrl, fc, _ = points[0]
        step = 0.1 if fc > goal else -0.1
    else:
        (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
        if f1 == f0:
            return None
        step = (goal - f1) * (v1 - v0) / (f1 - f0)
        vctrl = v1
        step = max(min(step, 0.3), -0.3)
    following = min(max(vctrl + step, CONTROL_RANGE[0]), CONTROL_RANGE[1])
    if any(abs(following - point[0]) < 1e-5 for point in points):
        return None
    return following


class Unreached(Exception):
    def __init__(self, channel, tried):
        super().__init__(f"channel {channel} ({CHANNELS_MHZ[channel]} MHz) is bracketed by no code "
                         f"over vctrl {CONTROL_RANGE[0]} to {CONTROL_RANGE[1]} V (codes tried: {tried or 'none'})")


def settle(runner, first, resistance, runs=SETTLE_RUNS, tolerance=SETTLE_TOLERANCE):
    """Settled pad offset: the offset at which the net charge per period is zero, found by secant
    steps from the first burst and one at a trial offset, then by false position once two bursts
    bracket it, with the kept end's charge halved whenever one end has moved three times in a row.
    The pad cannot leave the supply range, so where no offset inside it balances the charge, the
    burst nearest balance is the settled one. Its residual is kept with it."""
    charge = lambda burst: period_charge(burst, resistance) / burst.charge_abs
    lowest, highest = -first.rest + RAIL_MARGIN, runner.vdd - first.rest - RAIL_MARGIN

    # a positive net charge lifts the pad, so the first trial steps up
    step = 0.1 * period_charge(first, resistance) * resistance / PERIOD
    trial = first.offset + (max(min(step, 0.05), -0.05) or 0.005)
    points = [(first.offset, charge(first), first)]
    bracket = None
    kept = 0
    offset = max(min(trial, highest), lowest)
    for _ in range(runs if abs(points[0][1]) * 100 > tolerance else 0):
        try:
            burst = runner.burst(first.code, first.vctrl, offset, first.rest)
        except spectrum.NoBurst as reason:
            # far from balance one set of stacks runs out of headroom and the pulse turns one-sided,
            # so the next trial goes halfway back toward the last offset that gave a burst
            log(f"offset {offset * 1e3:+.2f} mV: no burst ({reason})")
            offset = (offset + points[-1][0]) / 2
            continue
        share = charge(burst)
        points.append((offset, share, burst))
        if abs(share) * 100 <= tolerance:
            break
        if bracket is None:
            opposite = [point for point in points[:-1] if (point[1] > 0) != (share > 0)]
            if opposite:
                near = min(opposite, key=lambda point: abs(point[0] - offset))
                bracket = [(near[0], near[1]), (offset, share)]
                kept = 0
        else:
            if (share > 0) == (bracket[1][1] > 0):
                bracket[1] = (offset, share)
                kept += 1
                if kept > 1:
                    bracket[0] = (bracket[0][0], bracket[0][1] / 2)
            else:
                bracket = [bracket[1], (offset, share)]
                kept = 0
        (x0, f0), (x1, f1) = bracket if bracket else (points[-2][:2], points[-1][:2])
        if f0 == f1:
            break
        following = x1 - f1 * (x1 - x0) / (f1 - f0)
        following = max(min(following, highest), lowest)
        if any(abs(following - point[0]) < 1e-4 for point in points):
            break
        offset = following
    _, share, settled = min(points, key=lambda point: abs(point[1]))
    settled.extra["residual_pct"] = 100 * share
    return settled
