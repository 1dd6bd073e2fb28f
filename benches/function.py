import math
import sys

import numpy

from revel import burst, figures, ngspice, spectrum

CHANNEL = 9
PERIODS = 3
DELAY = 1e-9
FALLS = [DELAY + 50e-12 + index * burst.PERIOD for index in range(PERIODS)]
RISES = [DELAY + 150e-12 + burst.CLOCK_LOW + index * burst.PERIOD for index in range(PERIODS)]
WINDOW = 3e-9
STOP = RISES[-1] + 3.05e-9
TOLERANCE_PCT = 3
ROUNDS = 3
# middle of a code's delay range against its delay at vctrl 0.6 V
REACH = 1.1

# a damped 50 GHz sine after each clock edge holds the step near 2 ps through the burst or the
# residue, and lets it grow again in the quiet part of each phase
FORCE_DAMPING = 2.5e9


def force_lines():
    lines = []
    for index, edge in enumerate(sorted(RISES + FALLS)):
        lines.append(f"vforce{index} force{index} 0 sin(0 1 {burst.FORCE_FREQUENCY:.6g} {edge - 0.25e-9:.6g} {FORCE_DAMPING:.6g})")
        lines.append(f"rforce{index} force{index} forced{index} 1k")
        lines.append(f"cforce{index} forced{index} 0 1f")
    return "\n".join(lines)


def periods(runner, code, vctrl):
    """Port voltage over three clock periods, starting with clk high."""
    name = runner.name("function")
    body = f"""
{burst.parameters(code, vctrl, delay=DELAY)}
.include {ngspice.ROOT / 'benches' / 'fixture.spice'}
{force_lines()}
.options method=gear reltol=1e-4
.tran 1p {STOP:.6g} 0 {burst.QUIET_STEP:.6g}
.control
set num_threads=1
run
wrdata {name}.txt v(port)
.endc
"""
    ngspice.run(ngspice.deck(f"revel function {name}", body, runner.header, runner.netlist), runner.folder, name)
    time, (port,) = ngspice.read_columns(runner.folder / f"{name}.txt", 1)
    return time, port


def centres(time, port):
    found = []
    for index, rise in enumerate(RISES):
        try:
            found.append(spectrum.measure(time, port, rise).fc_mhz)
        except spectrum.SpectrumError as reason:
            burst.log(f"burst {index + 1}: no centre frequency ({reason})")
            found.append(float("nan"))
    return found


def seeds(runner):
    """Seed table of the codes near channel 9. The codes without the section are seeded at vctrl
    0.6 V first, and those with it too when the nearest code's range falls short of the channel.
    Only the two nearest codes are seeded at the ends of the range, because the delay barely moves
    below 0.6 V and grows by about a quarter up to 1.1 V."""
    target = burst.target_delay(CHANNEL)
    distance = lambda code: abs(math.log(table[code, 0.6][0] * REACH / target))
    table = runner.seed(burst.BASE_CODES, controls=(0.6,), fine=False)
    if min(value[0] for value in table.values()) * (1 + burst.RANGE_MARGIN) > target:
        burst.log("channel 9 lies near or beyond the fastest code without the section; the codes with it are seeded too")
        table.update(runner.seed(burst.SECTION_CODES, controls=(0.6,), fine=False))
    near = sorted(sorted({code for code, _ in table}, key=distance)[:2])
    table.update(runner.seed(near, controls=(0.1, 1.1), fine=False))
    return {key: value for key, value in table.items() if key[0] in near}


def seed_gain(table, code, vctrl, fc_mhz):
    """Spectral peak over 1/(2 x seeded mean stage delay) of a run at one code and vctrl, with the
    delay interpolated along that code's seeds."""
    controls, delays = zip(*burst.seed_curve(table, code))
    return fc_mhz * 1e6 * 2 * float(numpy.interp(vctrl, controls, delays))


def main():
    runner = burst.Runner()
    table = seeds(runner)
    goal = burst.CHANNELS_MHZ[CHANNEL]

    # the working point comes from the seeds; a whole-IP run that misses the channel by more than the
    # tolerance measures the seeds' delay-to-frequency gain at its own point and picks again. The
    # gain is taken afresh each round, because a run pinned at the end of its code's range would
    # otherwise compound its error into the next pick.
    gain = burst.SEED_GAIN
    for _ in range(ROUNDS):
        target = burst.target_delay(CHANNEL, gain)
        # a code whose start is pinned at an end of vctrl only comes within the seeds' slack of the channel
        choices = burst.candidates(table, target)
        inside = [choice for choice in choices if burst.CONTROL_RANGE[0] < choice[1] < burst.CONTROL_RANGE[1]]
        code, vctrl = (inside or choices or [burst.nearest(table, target)])[0]
        time, port = periods(runner, code, vctrl)
        found = centres(time, port)
        burst.log(f"code {code} vctrl {vctrl:.4f}: bursts at {', '.join(f'{fc:.1f}' for fc in found)} MHz")
        error = figures.worst_error_pct(found, goal)
        if error <= TOLERANCE_PCT or found[-1] != found[-1]:
            break
        gain = seed_gain(table, code, vctrl, found[-1])

    bursts = [figures.swing_mv(time, port, rise, WINDOW) for rise in RISES]
    quiet = [figures.swing_mv(time, port, fall, WINDOW) for fall in FALLS]
    for index, value in enumerate(bursts):
        print(f"rise{index + 1}_vpp_mv = {value:.1f}")
    for index, value in enumerate(quiet):
        print(f"fall{index + 1}_vpp_mv = {value:.2f}")
    print(f"edges_ok = {figures.edges_ok(bursts, quiet)}")
    print(f"code = {code}")
    print(f"vctrl = {vctrl:.4f}")
    for index, fc in enumerate(found):
        if fc == fc:
            print(f"fc_burst{index + 1}_mhz = {fc:.1f}")
    if all(fc == fc for fc in found):
        print(f"fc_error_pct = {error:.2f}")
        print(f"fc_change_mhz = {abs(found[2] - found[1]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError) as error:
        print(f"function bench failed: {error}", file=sys.stderr)
        sys.exit(1)
