import os
import sys
from pathlib import Path

from revel import ngspice, spectrum

PERIOD = 16.026e-9
FALLS = [1.05e-9 + index * PERIOD for index in range(3)]
RISES = [9.063e-9 + index * PERIOD for index in range(3)]
WINDOW = 3e-9
BURST_MV = 200
QUIET_MV = 20


def swing_mv(time, volts, start):
    inside = (time >= start) & (time <= start + WINDOW)
    if inside.sum() < 10:
        raise ngspice.SimulationError(f"the run ends before {(start + WINDOW) * 1e9:.2f} ns")
    return (volts[inside].max() - volts[inside].min()) * 1e3


def main():
    time, (port,) = ngspice.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "function.txt", 1)
    bursts = [swing_mv(time, port, edge) for edge in RISES]
    quiet = [swing_mv(time, port, edge) for edge in FALLS]
    for index, value in enumerate(bursts):
        print(f"rise{index + 1}_vpp_mv = {value:.1f}")
    for index, value in enumerate(quiet):
        print(f"fall{index + 1}_vpp_mv = {value:.2f}")
    edges = sum(value >= BURST_MV for value in bursts) + sum(value < QUIET_MV for value in quiet)
    print(f"edges_ok = {edges}")

    centres = [spectrum.measure(time, port, edge).fc_mhz for edge in RISES[1:]]
    print(f"fc_burst2_mhz = {centres[0]:.1f}")
    print(f"fc_burst3_mhz = {centres[1]:.1f}")
    print(f"fc_change_mhz = {abs(centres[1] - centres[0]):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError) as error:
        print(f"function bench failed: {error}", file=sys.stderr)
        sys.exit(1)
