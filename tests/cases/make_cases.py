# this script generated the waveform files in this folder (python3 tests/cases/make_cases.py)
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
EDGE = 2e-9
CENTRE_FREQUENCY = 7987.2e6
SIGMA = 96e-12
AMPLITUDE = 0.15
BASELINE = 0.02


def burst(time, centre):
    offset = time - centre
    return BASELINE + AMPLITUDE * np.exp(-offset**2 / (2 * SIGMA**2)) * np.cos(
        2 * math.pi * CENTRE_FREQUENCY * offset)


def write(name, time, voltage):
    lines = [f" {t:.7e}  {v:.7e}\n" for t, v in zip(time, voltage)]
    (FOLDER / name).write_text("".join(lines))
    return lines


def main():
    # 1.3 ps steps, so the 1 ps resampling interpolates between samples
    time = np.arange(1.5e-9, 5.4e-9, 1.3e-12)

    lines = write("burst_ch9.txt", time, burst(time, EDGE + 1e-9))
    write("truncated.txt", time, burst(time, EDGE + 2.9e-9))
    (FOLDER / "empty.txt").write_text("")

    # a cut line and a stray word inside the burst
    middle = len(lines) // 2
    lines[middle] = lines[middle][:12] + "\n"
    lines[middle + 40] = " 3.470e-09  -8.1x3e-02\n"
    (FOLDER / "garbled.txt").write_text("".join(lines))


if __name__ == "__main__":
    main()
