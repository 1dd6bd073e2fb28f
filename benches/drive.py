import sys

from revel import burst, figures, ngspice, spectrum

CODES = range(4)
CHANNEL = 9


def working_point(runner, table):
    """The process's own working point on channel 9. Where no code brackets the channel, the seeded
    point nearest it is trimmed as far as vctrl goes, and the printed fc shows how far off it is."""
    try:
        return burst.search(runner, CHANNEL, table)
    except burst.Unreached as reason:
        burst.log(f"{reason}; the burst nearest the channel is taken")
    code, vctrl = burst.nearest(table, burst.target_delay(CHANNEL))
    found = burst.trim(runner, CHANNEL, code, vctrl, curve=burst.seed_curve(table, code))
    if found is None:
        raise ngspice.SimulationError(f"code {code} vctrl {vctrl} gave no burst")
    return found


def main():
    runner = burst.Runner()
    table = burst.seed_near(runner, [burst.target_delay(CHANNEL)])
    found = working_point(runner, table)

    # the working point is trimmed at the process's own drive code and held for the others
    own = burst.drive_code()
    results = {}
    for drive in CODES:
        results[drive] = found if drive == own else runner.burst(found.code, found.vctrl, drive=drive)

    print(f"drive_code = {own}")
    print(f"code = {found.code}")
    print(f"vctrl = {found.vctrl:.4f}")
    for drive, result in results.items():
        power = figures.average_power(result.energy, result.idle_power, burst.STOP, burst.PERIOD)
        print(f"fc_code{drive}_mhz = {result.figures.fc_mhz:.1f}")
        print(f"vpp_code{drive}_mv = {result.figures.vpp_mv:.1f}")
        print(f"power_code{drive}_uw = {power * 1e6:.2f}")
        print(f"low_band_code{drive}_db = {result.figures.low_band_db:.2f}")
        print(f"net_charge_code{drive}_pct = {result.net_charge_pct:.3f}")
    print(f"drive0_step_mv = {results[1].figures.vpp_mv - results[0].figures.vpp_mv:.1f}")
    print(f"drive1_step_mv = {results[2].figures.vpp_mv - results[0].figures.vpp_mv:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError) as error:
        print(f"drive bench failed: {error}", file=sys.stderr)
        sys.exit(1)
