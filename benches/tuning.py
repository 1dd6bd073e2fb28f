import sys

from revel import burst, figures, ngspice, spectrum

# the section only speeds the line up, so it is run when channel 9 lies less than this inside
# the codes without it
SECTION_MARGIN_PCT = 5.0


def code_ranges(runner, codes):
    ranges = {}
    for code in codes:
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
        ranges[code] = burst.code_range(ends)
    return ranges


def print_overlaps(ranges, codes):
    for code in codes[:-1]:
        overlap = burst.overlap_pct(ranges[code], ranges[code + 1])
        if overlap != overlap:
            burst.log(f"codes {code} and {code + 1}: no overlap figure, as a code gave no burst")
            continue
        print(f"overlap_code{code}_pct = {overlap:.2f}")


def main():
    runner = burst.Runner()
    ranges = code_ranges(runner, burst.BASE_CODES)
    print_overlaps(ranges, list(burst.BASE_CODES))
    margins = {channel: burst.bracket_pct(ranges.values(), goal) for channel, goal in burst.CHANNELS_MHZ.items()}
    for channel, margin in margins.items():
        print(f"ch{channel}_bracket_base_pct = {margin:.2f}")

    if margins[9] < SECTION_MARGIN_PCT:
        ranges.update(code_ranges(runner, burst.SECTION_CODES))
        print_overlaps(ranges, list(burst.SECTION_CODES))
        # the slowest code with the section must reach past the fastest code without it
        print(f"overlap_sets_pct = {burst.overlap_pct(ranges[burst.BASE_CODES[0]], ranges[burst.SECTION_CODES[-1]]):.2f}")
    else:
        burst.log(f"channel 9 lies {SECTION_MARGIN_PCT} % or more inside the codes without the section; "
                  "the codes with it are not run")
    for channel, goal in burst.CHANNELS_MHZ.items():
        print(f"ch{channel}_bracket_pct = {burst.bracket_pct(ranges.values(), goal):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError, ValueError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
