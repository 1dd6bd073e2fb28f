import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from revel import burst, figures, ngspice, slices, spectrum

CONTROLS = (0.1, 0.6, 0.85, 1.1)
MID_CONTROL = 0.6
REFERENCE_CODE = 4
DRIVE_CODES = 4
SUPPLY_STEP = 0.05
CODES = range(8)
SLICES = 8

SOURCES = [ngspice.ROOT / "model" / "revel.sv", ngspice.ROOT / "model" / "revel_record.sv"]
PROBES = (["i(vsense)"] + [f"v({node})" for node in burst.tap_nodes("")]
          + [f"v(xcore.e{tap})" for tap in range(9)])


@dataclass(frozen=True)
class BlockRun:
    code: int
    vctrl: float
    drive: int
    supply: float


@dataclass
class Timing:
    clock_rx: float
    first: float
    rise: float
    fall: float
    buffers: numpy.ndarray
    trace: tuple


def block_deck(runs, name, vdd):
    """clock_rx, ctrl_filter, pulse_core and pad_bias, with the bench's pad network behind a sense
    source at the pad, one transient per run. A change of supply comes last, since it resets the
    circuit. pad_bias sits before the sense source because its resistors' own capacitance loads
    the pad: it moved the peak of code 0 at ff by 4 %."""
    lines = []
    supply = vdd
    for index, run in enumerate(runs):
        if run.supply != supply:
            lines += [f"alterparam vdd={run.supply:.6g}", "reset"]
            supply = run.supply
        for bit, value in enumerate(burst.bits(run.code)):
            lines.append(f"alter vtrim{bit} dc={value * supply:.4f}")
        for bit in range(2):
            lines.append(f"alter vdrive{bit} dc={((run.drive >> bit) & 1) * supply:.4f}")
        lines.append(f"alter vcontrol dc={run.vctrl:.4f}")
        lines.append(f"tran 1p {burst.STOP:.6g} 0 {burst.QUIET_STEP:.6g}")
        lines.append(f"wrdata {name}_{index}.txt " + " ".join(PROBES))
        lines.append("destroy all")
    return f"""
{burst.parameters(0, MID_CONTROL)}
{burst.STIMULUS}vdrive0 drive0 0 0
vdrive1 drive1 0 0
vsupply vdd 0 {{vdd}}
xclock clk t0 vdd 0 clock_rx
xfilter vctrl 0 ctrl_filter
xcore t0 vctrl trim0 trim1 trim2 trim3 drive0 drive1 core vdd 0 pulse_core
xbias core vdd 0 pad_bias
vsense core pad 0
cpad pad 0 100f
lbond pad bond 0.5n
rbond bond coupled 1.25
ccouple coupled port 100p
rport port 0 50
.options method=gear reltol=1e-4
.control
set num_threads=1
{chr(10).join(lines)}
.endc
"""


def timing(path, supply):
    """Stage delays, tap buffer delays and the pad current of one block run."""
    time_, vectors = ngspice.read_columns(path, len(PROBES))
    current, taps, edges = vectors[0], vectors[1:10], vectors[10:19]
    level = supply / 2
    moments = numpy.array([burst.crossing(time_, tap, level, index % 2 == 0, burst.EDGE - 0.3e-9)
                           for index, tap in enumerate(taps)])
    buffered = numpy.array([burst.crossing(time_, edge, level, index % 2 == 0, burst.EDGE - 0.3e-9)
                            for index, edge in enumerate(edges)])
    delays = numpy.diff(moments)
    if numpy.any(delays <= 0):
        raise ngspice.SimulationError(f"{path}: taps out of order")
    return Timing(clock_rx=moments[0] - burst.EDGE, first=delays[0], rise=delays[1::2].mean(),
                  fall=delays[2::2].mean(), buffers=buffered - moments, trace=(time_, current, buffered))


def parameter_file(path, corner, vdd, table, fit, currents, scales, supply_delay, supply_current):
    lines = [f"# written by benches/model.py from the block runs at {corner}", f"corner {corner}", f"supply_v {vdd:.6g}",
             "control_v " + " ".join(f"{value:.6g}" for value in CONTROLS),
             f"clock_rx_ps {numpy.mean([table[code, MID_CONTROL].clock_rx for code in CODES]) * 1e12:.3f}"]
    for code in CODES:
        for key, field in (("first_ps", "first"), ("rise_ps", "rise"), ("fall_ps", "fall")):
            values = [getattr(table[code, vctrl], field) * 1e12 for vctrl in CONTROLS]
            lines.append(f"{key} {code} " + " ".join(f"{value:.3f}" for value in values))
        lines.append(f"buffer_ps {code} " + " ".join(f"{value * 1e12:.3f}" for value in table[code, MID_CONTROL].buffers))
        lines.append(f"slice_scale {code} " + " ".join(f"{value:.4f}" for value in scales[code]))
    lines.append(f"supply_delay_per_v {supply_delay:.5f}")
    lines.append(f"stack_delay_ps {fit.shift * 1e12:.3f}")
    lines.append(f"stack_edge_ps {fit.edge * 1e12:.3f}")
    for drive in range(DRIVE_CODES):
        lines.append(f"slice_ma {drive} " + " ".join(f"{value * 1e3:.5f}" for value in currents[drive]))
    lines.append(f"supply_current_per_v {supply_current:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


def fit_parameters(results, vdd, drive, corner, path):
    """The model's parameter file from the block runs."""
    table = {(run.code, run.vctrl): result for run, result in results.items()
             if run.supply == vdd and run.drive == drive}

    # stack edge and shift from every code at mid control, then each code's own slice boundaries
    fit = slices.fit([table[code, MID_CONTROL].trace for code in CODES])
    burst.log(f"slice fit: stack edge {fit.edge * 1e12:.1f} ps, shift {fit.shift * 1e12:+.1f} ps, "
              f"residual {fit.rms_pct:.2f} % of the peak current")
    moves = {}
    for code in CODES:
        middle = table[code, MID_CONTROL]
        boundaries = slices.refine(middle.trace, fit.edge, fit.shift)
        moves[code] = boundaries - fit.shift - middle.trace[2]
        middle.buffers = middle.buffers + moves[code]
        burst.log(f"code {code}: slice boundaries moved by " + " ".join(f"{move * 1e12:+.0f}" for move in moves[code]) + " ps")

    # slice currents of every drive code at the reference code
    def boundaries_of(result):
        return result.trace[2] + moves[REFERENCE_CODE]

    def currents_of(result):
        time_, current, _ = result.trace
        return slices.currents_at([(time_, current, boundaries_of(result))], fit.edge, fit.shift)

    reference = {run.drive: result for run, result in results.items()
                 if run.code == REFERENCE_CODE and run.vctrl == MID_CONTROL and run.supply == vdd}
    currents = {code: currents_of(reference[code]) for code in range(DRIVE_CODES)}

    # each code's own slice currents against the reference code's, since short gate pulses shrink
    scales = {}
    for code in CODES:
        time_, current, buffered = table[code, MID_CONTROL].trace
        own = slices.currents_at([(time_, current, buffered + moves[code])], fit.edge, fit.shift)
        scales[code] = own / currents[drive]

    # supply coefficients from the stepped run
    stepped = next(result for run, result in results.items() if run.supply != vdd)
    nominal = reference[drive]
    step = vdd * SUPPLY_STEP
    supply_delay = ((stepped.rise + stepped.fall) / (nominal.rise + nominal.fall) - 1) / step
    supply_current = (numpy.abs(currents_of(stepped)).sum() / numpy.abs(currents[drive]).sum() - 1) / step

    parameter_file(path, corner, vdd, table, fit, currents, scales, supply_delay, supply_current)


def run_model(folder, parameters, vctrl, drive, vdd):
    """The SystemVerilog model in Icarus: one burst per code. Returns each code's port samples
    (time from the clock edge, volts) and the model's own figures."""
    folder = Path(folder).resolve()
    binary = folder / "model.vvp"
    record = folder / "model_record.txt"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={Path(parameters).resolve()}", f"+vctrl={vctrl}",
                           f"+drive={drive}", f"+vdd={vdd}", f"+out={record}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ngspice.SimulationError(f"the model stopped: {(done.stdout + done.stderr).strip()[-400:]}")
    samples = {code: ([], []) for code in CODES}
    own = {}
    for number, line in enumerate(record.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[0] == "sample" and len(words) == 4:
                code = int(words[1])
                samples[code][0].append(float(words[2]))
                samples[code][1].append(float(words[3]))
            elif words[0] == "figures" and len(words) == 6:
                own[int(words[1])] = [float(word) for word in words[2:]]
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise ngspice.SimulationError(f"{record} line {number} is not a model record") from None
    if sorted(own) != list(CODES) or any(not samples[code][0] for code in CODES):
        raise ngspice.SimulationError(f"{record} does not hold a burst for every code")
    return {code: (numpy.array(samples[code][0]), numpy.array(samples[code][1])) for code in CODES}, own


def main():
    start = time.time()
    header, netlist, folder = ngspice.environment()
    vdd = burst.supply()
    corner = os.environ["SIGNOFF_CORNER"]
    drive = burst.drive_code()

    # block runs: every code over vctrl, every drive code at the reference code, and a supply step
    runs = [BlockRun(code, vctrl, drive, vdd) for code in CODES for vctrl in CONTROLS]
    runs += [BlockRun(REFERENCE_CODE, MID_CONTROL, other, vdd) for other in range(DRIVE_CODES) if other != drive]
    runs.append(BlockRun(REFERENCE_CODE, MID_CONTROL, drive, vdd * (1 + SUPPLY_STEP)))
    ngspice.run(ngspice.deck("revel model block runs", block_deck(runs, "block", vdd), header, netlist, top=False),
                folder, "block")
    results = {run: timing(folder / f"block_{index}.txt", run.supply) for index, run in enumerate(runs)}
    burst.log(f"block runs: {len(runs)} in {time.time() - start:.0f} s")
    parameters = folder / "model_parameters.txt"
    fit_parameters(results, vdd, drive, corner, parameters)

    # the model at mid control
    clock = time.time()
    bursts, own = run_model(folder, parameters, MID_CONTROL, drive, vdd)
    burst.log(f"model in Icarus: {time.time() - clock:.0f} s")

    # the transistors at mid control
    runner = burst.Runner()
    errors, swing_errors, width_errors = [], [], []
    for code in CODES:
        model_time, model_port = bursts[code]
        model_fc = spectrum.centre_frequency_mhz(model_time, model_port, 0.0)
        model_swing = spectrum.swing_mv(model_time, model_port, 0.0)
        model_width = spectrum.envelope_sigma(model_time, model_port, 0.0)
        circuit_time, circuit_port, edge = runner.burst(code, MID_CONTROL, spectral=False).trace
        circuit_fc = spectrum.centre_frequency_mhz(circuit_time, circuit_port, edge)
        circuit_swing = spectrum.swing_mv(circuit_time, circuit_port, edge)
        circuit_width = spectrum.envelope_sigma(circuit_time, circuit_port, edge)
        error = figures.error_pct(model_fc, circuit_fc)
        errors.append(error)
        swing_errors.append(figures.error_pct(model_swing, circuit_swing))
        width_errors.append(figures.error_pct(model_width, circuit_width))
        fc_equation, _, _, length = own[code]
        print(f"fc_code{code}_mhz = {circuit_fc:.1f}")
        print(f"model_fc_code{code}_mhz = {model_fc:.1f}")
        print(f"model_fc_equation_code{code}_mhz = {fc_equation:.1f}")
        print(f"fc_error_code{code}_pct = {error:.3f}")
        print(f"vpp_code{code}_mv = {circuit_swing:.1f}")
        print(f"model_vpp_code{code}_mv = {model_swing:.1f}")
        print(f"envelope_code{code}_ps = {circuit_width * 1e12:.1f}")
        print(f"model_envelope_code{code}_ps = {model_width * 1e12:.1f}")
        print(f"model_burst_length_code{code}_ps = {length:.1f}")

    if not all(math.isfinite(error) for error in errors):
        raise ngspice.SimulationError("a code gave no finite centre frequency")
    print(f"vpp_error_pct = {max(swing_errors):.2f}")
    print(f"envelope_error_pct = {max(width_errors):.2f}")
    print(f"fc_error_pct = {max(errors):.3f}")
    burst.log(f"model bench: {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, spectrum.SpectrumError, slices.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
