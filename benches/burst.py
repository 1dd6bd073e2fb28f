import argparse
import sys

from revel import burst, ngspice, spectrum

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("channel", type=int, choices=sorted(burst.CHANNELS_MHZ))
    parser.add_argument("--power", action="store_true", help="also print the average supply power")
    channel = parser.parse_args().channel
    power = parser.parse_args().power

    runner = burst.Runner(centre=True)
    table = runner.seed(range(8))
    for (code, vctrl), (delay, skew, _) in sorted(table.items()):
        burst.log(f"seed code {code} vctrl {vctrl}: mean stage delay {delay * 1e12:.2f} ps, skew {skew * 1e12:+.2f} ps")
    try:
        first = burst.search(runner, channel, table)
    except burst.Unreached as reason:
        print(f"no burst figures: {reason}")
        return 0

    resistance = runner.thevenin(first.rest)
    settled = burst.settle(runner, first, resistance)

    # the settled offset moves the peak, so vctrl is trimmed again where the pad settles
    goal = burst.CHANNELS_MHZ[channel]
    for _ in range(burst.RETRIM_ROUNDS):
        if abs(settled.figures.fc_mhz / goal - 1) <= burst.TRIM_TOLERANCE:
            break
        retrimmed = burst.trim(runner, channel, settled.code, settled.vctrl, settled.offset, first.rest)
        if retrimmed is None:
            burst.log(f"vctrl cannot bring the settled burst onto channel {channel}")
            break
        settled = burst.settle(runner, retrimmed, resistance)
    figures = settled.figures
    if abs(settled.extra["residual_pct"]) > burst.SETTLE_TOLERANCE:
        burst.log(f"the pad offset search ended without balance; the settled figures are taken at "
                  f"{settled.offset * 1e3:+.1f} mV, the nearest to balance, with {settled.extra['residual_pct']:+.2f} % net charge left")

    print(f"fc_mhz = {figures.fc_mhz:.2f}")
    print(f"code = {settled.code}")
    print(f"vctrl = {settled.vctrl:.4f}")
    print(f"bw10_mhz = {figures.bw10_mhz:.1f}")
    print(f"vpp_mv = {figures.vpp_mv:.1f}")
    print(f"low_band_db = {figures.low_band_db:.2f}")
    print(f"low_band_first_db = {first.figures.low_band_db:.2f}")
    print(f"net_charge_pct = {settled.net_charge_pct:.3f}")
    print(f"net_charge_first_pct = {first.net_charge_pct:.3f}")
    print(f"pad_offset_mv = {settled.offset * 1e3:.2f}")
    print(f"settle_residual_pct = {settled.extra['residual_pct']:.3f}")
    print(f"skew_ps = {settled.skew_ps:.2f}")
    print(f"gate_width_ps = {settled.gate_width * 1e12:.2f}")
    if power:
        energy = settled.energy + settled.idle_power * (burst.PERIOD - burst.STOP)
        print(f"power_uw = {energy / burst.PERIOD * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError) as error:
        print(f"burst bench failed: {error}", file=sys.stderr)
        sys.exit(1)
