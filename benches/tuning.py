import sys

from revel import burst, ngspice, spectrum


def main():
    runner = burst.Runner()
    ranges = []
    for code in range(8):
        ends = [runner.burst(code, vctrl).figures.fc_mhz for vctrl in burst.CONTROL_RANGE]
        for vctrl, fc in zip(burst.CONTROL_RANGE, ends):
            print(f"fc_code{code}_v{int(round(vctrl * 10)):02d}_mhz = {fc:.1f}")

        # a burst whose spectrum peaks at dc is no burst, so that end of the code's range is unknown
        valid = [fc for fc in ends if fc > 0]
        if len(valid) < len(ends):
            burst.log(f"code {code}: a burst peaks at dc, so the code is taken to reach only {valid or 'nothing'}")
        ranges.append((min(valid), max(valid)) if valid else (float("nan"), float("nan")))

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
