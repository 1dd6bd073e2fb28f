import argparse
import sys

from revel import burst, figures, ngspice, spectrum


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("channel", type=int, choices=sorted(burst.CHANNELS_MHZ))
    parser.add_argument("--power", action="store_true", help="also print the average supply power")
    arguments = parser.parse_args()
    channel = arguments.channel

    runner = burst.Runner(centre=True)
    table = burst.seed_near(runner, [burst.target_delay(channel)])
    for (code, vctrl), (delay, skew, _) in sorted(table.items()):
        burst.log(f"seed code {code} vctrl {vctrl}: mean stage delay {delay * 1e12:.2f} ps, skew {skew * 1e12:+.2f} ps")
    try:
        first = burst.search(runner, channel, table)
    except burst.Unreached as reason:
        print(f"no burst figures: {reason}")
        return 0

    # first burst after a stop with clk idle low, at the same code and vctrl
    idle = runner.burst(first.code, first.vctrl, idle_low=True)

    resistance = runner.thevenin(first.rest)
    burst.log(f"pad resistance {resistance / 1e3:.1f} kohm")
    settled = burst.settle(runner, first, resistance)

    # the settled offset moves the peak, so vctrl is trimmed again where the pad settles
    for _ in range(burst.RETRIM_ROUNDS):
        if burst.trim_error_pct(settled, channel) <= burst.TRIM_TOLERANCE * 100:
            break
        retrimmed = burst.trim(runner, channel, settled.code, settled.vctrl, settled.offset, first.rest,
                               start=settled, curve=burst.seed_curve(table, settled.code))
        if retrimmed is settled:
            burst.log(f"vctrl cannot bring the settled burst nearer to channel {channel}")
            break
        settled = burst.settle(runner, retrimmed, resistance)

    residual = settled.extra["residual_pct"]
    burst.log(f"settled at {settled.offset * 1e3:+.2f} mV: falling edge and low phase "
              f"{settled.charge_before * 1e15:+.2f} fC, burst {settled.charge * 1e15:+.2f} fC, "
              f"period residual {residual:+.3f} % of the burst's absolute charge")
    result = settled.figures

    print(f"fc_mhz = {result.fc_mhz:.2f}")
    print(f"trim_error_pct = {burst.trim_error_pct(settled, channel):.4f}")
    print(f"code = {settled.code}")
    print(f"vctrl = {settled.vctrl:.4f}")
    print(f"bw10_mhz = {result.bw10_mhz:.1f}")
    print(f"vpp_mv = {result.vpp_mv:.1f}")
    print(f"low_band_db = {result.low_band_db:.2f}")
    print(f"low_band_first_db = {first.figures.low_band_db:.2f}")
    print(f"low_band_first_idle_low_db = {idle.figures.low_band_db:.2f}")
    print(f"fc_first_mhz = {first.figures.fc_mhz:.2f}")
    print(f"fc_first_idle_low_mhz = {idle.figures.fc_mhz:.2f}")
    print(f"net_charge_pct = {settled.net_charge_pct:.3f}")
    print(f"net_charge_first_pct = {first.net_charge_pct:.3f}")
    print(f"net_charge_first_idle_low_pct = {idle.net_charge_pct:.3f}")
    print(f"pad_offset_mv = {settled.offset * 1e3:.2f}")
    print(f"settle_residual_pct = {abs(residual):.3f}")
    print(f"skew_ps = {settled.skew_ps:.2f}")
    print(f"gate_width_ps = {settled.gate_width * 1e12:.2f}")
    if arguments.power:
        power = figures.average_power(settled.energy, settled.idle_power, burst.STOP, burst.PERIOD)
        print(f"power_uw = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError) as error:
        print(f"burst bench failed: {error}", file=sys.stderr)
        sys.exit(1)
