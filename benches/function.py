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

# a damped sine from just before each rising clock edge holds the step near 2.5 ps through the
# burst, and lets it grow again in the quiet part of each phase. The falling edges' residue is left
# to ngspice's own step control.
FORCE_DAMPING = 2.5e9


def force_lines():
    lines = []
    for index, edge in enumerate(RISES):
        lines.append(f"vforce{index} force{index} 0 sin(0 1 {burst.FORCE_FREQUENCY:.6g} {edge - burst.FORCE_LEAD:.6g} {FORCE_DAMPING:.6g})")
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
.options {burst.TRAN_OPTIONS}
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
    """Seed table of the two codes nearest channel 9, by the seeds' estimates at vctrl 0.6 V, each
    seeded at 0.1, 0.6 and 1.1 V. The delay barely moves below 0.6 V and grows by about a quarter up
    to 1.1 V."""
    target = burst.target_delay(CHANNEL)
    table, middle = burst.middle_estimates(runner)
    near = sorted(burst.reach_order(middle, target)[:2])
    burst.seed_missing(runner, table, near)
    return {key: value for key, value in table.items() if key[0] in near}


def pick(table, target):
    """Code and vctrl for a target delay. A code whose start is pinned at an end of vctrl comes
    within the seeds' slack of the channel only, so a start inside the range goes first."""
    choices = burst.candidates(table, target)
    inside = [choice for choice in choices if burst.CONTROL_RANGE[0] < choice[1] < burst.CONTROL_RANGE[1]]
    return (inside or choices or [burst.nearest(table, target)])[0]


def seed_gain(table, code, vctrl, fc_mhz):
    """Spectral peak over 1/(2 x seeded mean stage delay) of a run at one code and vctrl, with the
    delay interpolated along that code's seeds."""
    controls, delays = zip(*burst.seed_curve(table, code))
    return figures.peak_ratio(fc_mhz, [float(numpy.interp(vctrl, controls, delays))], [])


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
        code, vctrl = pick(table, target)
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
