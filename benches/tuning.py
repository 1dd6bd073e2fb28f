import sys

from revel import burst, figures, ngspice, spectrum


def main():
    runner = burst.Runner()
    ranges = []
    for code in range(8):
        ends = []
        for vctrl in burst.CONTROL_RANGE:
            try:
                result = runner.burst(code, vctrl)
                fc = result.figures.fc_mhz
                print(f"fc_code{code}_v{int(round(vctrl * 10)):02d}_mhz = {fc:.1f}")
                if code == 0 and vctrl == burst.CONTROL_RANGE[0]:
                    # how far the taper, the pad network and the stack edges pull the peak below the taps' rate
                    print(f"peak_ratio_code0 = {figures.peak_ratio(fc, result.rises, result.falls):.4f}")
            except spectrum.NoBurst as reason:
                # that end of the code's range is unknown, and the code reaches only its other end
                burst.log(f"code {code} vctrl {vctrl}: no burst ({reason})")
                fc = float("nan")
            ends.append(fc)
        ranges.append(burst.code_range(ends))

    for code in range(7):
        overlap = burst.overlap_pct(ranges[code], ranges[code + 1])
        if overlap != overlap:
            burst.log(f"codes {code} and {code + 1}: no overlap figure, as a code gave no burst")
            continue
        print(f"overlap_code{code}_pct = {overlap:.2f}")
    for channel, goal in burst.CHANNELS_MHZ.items():
        print(f"ch{channel}_bracket_pct = {burst.bracket_pct(ranges, goal):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
