import sys

from revel import burst, ngspice, spectrum


def main():
    runner = burst.Runner()
    ranges = []
    for code in range(8):
        ends = [runner.burst(code, vctrl).figures.fc_mhz for vctrl in burst.CONTROL_RANGE]
        for vctrl, fc in zip(burst.CONTROL_RANGE, ends):
            print(f"fc_code{code}_v{int(round(vctrl * 10)):02d}_mhz = {fc:.1f}")
        ranges.append((min(ends), max(ends)))

    for code in range(7):
        print(f"overlap_code{code}_pct = {burst.overlap_pct(ranges[code], ranges[code + 1]):.2f}")
    for channel, goal in burst.CHANNELS_MHZ.items():
        print(f"ch{channel}_bracket_pct = {burst.bracket_pct(ranges, goal):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
