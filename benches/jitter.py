import re
import sys

import numpy

from revel import burst, figures, ngspice, spectrum

LOW, HIGH = "1k", "20G"
NOISE_POINTS = 5  # per decade

# the trip point is bracketed by a coarse sweep over the supply, then found on the fine grid
COARSE_STEP = 0.01
FINE_STEP = 0.0005

# the slew run is held near 1 ps steps through the edge
SLEW_FORCE = 100e9

# path to the envelope centre on a rising clock edge. The centre stack conducts from the rise of e4
# to the fall of e5; the path to e5 is the longer and is taken. Each pulse_core stage is named by
# its input and output nets, and its output's edge. The stacks' own channel noise moves the burst's
# amplitude, not its timing, and is not counted; neither is noise on vmirror.
CORE_PATH = [(f"stage{index}", f"t{index - 1}", f"t{index}", index % 2 == 0) for index in range(1, 6)] + [
    ("buffer5_first", "t5", "xbuffer5.mid", True),
    ("buffer5_second", "xbuffer5.mid", "e5", False),
]

CORE_PINS = "vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd 0"


def core(text):
    """Port line and body of pulse_core in a cell netlist."""
    found = re.search(r"(?ims)^\.subckt\s+pulse_core\b([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not found:
        raise ngspice.SimulationError("pulse_core is not in the cell netlist")
    return found[1], found[2]


def resolve(text, node):
    """A pulse_core net as the netlist names it: x.n in a hierarchical netlist, x_n in a flat extraction."""
    if "." not in node:
        return node
    flat = node.replace(".", "_")
    _, body = core(text)
    return flat if re.search(rf"(?m)\s{re.escape(flat)}(\s|$)", body) else node


def probe_netlist(runner, node):
    """The cell netlist with pulse_core_probe, a copy of pulse_core with node as one more port."""
    text = runner.netlist.read_text()
    ports, body = core(text)
    extra = ""
    net = resolve(text, node)
    if "." in net:
        # hierarchical: the instance's subcircuit is copied with the inner net as one more port
        instance, inner = net.split(".")
        line = re.search(rf"(?im)^{instance}\s[^\n]*", body)
        if not line:
            raise ngspice.SimulationError(f"no instance {instance} in pulse_core")
        words = line[0].split()
        place = max(index for index, word in enumerate(words) if "=" not in word)
        cell = words[place]
        sub = re.search(rf"(?ims)^\.subckt\s+{cell}\b([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
        if not sub:
            raise ngspice.SimulationError(f"no subcircuit {cell} in the cell netlist")
        extra = f".subckt {cell}_probe{sub[1]} {inner}\n{sub[2]}.ends\n"
        words[place:place + 1] = ["probe", f"{cell}_probe"]
        body = body.replace(line[0], " ".join(words))
        net = "probe"
    path = runner.folder / f"probe_{node.replace('.', '_')}.spice"
    path.write_text(f"{text}\n{extra}.subckt pulse_core_probe{ports} {net}\n{body}.ends\n")
    return path


def drive_sources(vdd):
    drive = burst.drive_code()
    return "".join(f"vdrive{bit} drive{bit} 0 {((drive >> bit) & 1) * vdd:.4f}\n" for bit in range(2))


def sources(code, vctrl, vdd):
    trims = "".join(f"vtrim{bit} trim{bit} 0 {value * vdd:.4f}\n" for bit, value in enumerate(burst.bits(code)))
    trims += "vtrim3 trim3 0 0\n"
    return f"vsupply vdd 0 {{vdd}}\nvcontrol vctrl 0 {vctrl:.4f}\n{trims}{drive_sources(vdd)}vpad pad 0 {vdd / 2:.4f}\n"


def stage_noise(runner, name, circuit, output, code, vctrl, netlist=None):
    """Integrated noise at a stage's output with its input held where the output crosses vdd/2."""
    vdd = runner.vdd
    run = runner.name(f"noise_{name}")
    body = f"""
{sources(code, vctrl, vdd)}
vin in 0 dc {vdd / 2:.4f} ac 1
{circuit}
.control
set num_threads=1
dc vin 0 {vdd:.4f} {COARSE_STEP}
meas dc coarse when v({output})={vdd / 2:.5f}
let low = floor(coarse / {FINE_STEP}) * {FINE_STEP} - {COARSE_STEP}
let high = low + {2 * COARSE_STEP + FINE_STEP}
dc vin $&low $&high {FINE_STEP}
meas dc trip when v({output})={vdd / 2:.5f}
alter vin dc=$&trip
noise v({output}) vin dec {NOISE_POINTS} {LOW} {HIGH}
print onoise_total
.endc
"""
    deck = ngspice.deck(f"revel noise {run}", body, runner.header, netlist or runner.netlist, top=False)
    output = ngspice.run(deck, runner.folder, run)
    return ngspice.measures(output, ["onoise_total"])["onoise_total"]


def path_noise(runner, code, vctrl):
    """Noise of every stage on the path, with the real loads of the cell netlist (extracted where drawn)."""
    terms = []
    load = f"xcore next {CORE_PINS} pulse_core"
    terms.append(stage_noise(runner, "clock_input", f"xstage in out vdd 0 clock_rx_input\nxload out next vdd 0 clock_rx_output\n{load}",
                             "out", code, vctrl))
    terms.append(stage_noise(runner, "clock_output", f"xstage in out vdd 0 clock_rx_output\nxcore out {CORE_PINS} pulse_core",
                             "out", code, vctrl))
    text = runner.netlist.read_text()
    for name, source, target, _ in CORE_PATH:
        output = f"xcore.{resolve(text, target)}"
        if source == "t0":
            circuit, netlist = f"xcore in {CORE_PINS} pulse_core", None
        else:
            circuit = f"vhigh start 0 {runner.vdd:.4f}\nxcore start {CORE_PINS} in pulse_core_probe"
            netlist = probe_netlist(runner, source)
        terms.append(stage_noise(runner, name, circuit, output, code, vctrl, netlist))
    return terms


def control_noise(runner, code, vctrl):
    """Noise on vctrl from its 10 kohm source resistance and ctrl_filter, with the IP idle."""
    run = runner.name("noise_control")
    trims = "".join(f"vtrim{bit} trim{bit} 0 {value * runner.vdd:.4f}\n" for bit, value in enumerate(burst.bits(code)))
    trims += "vtrim3 trim3 0 0\n"
    body = f"""
vsupply vdd 0 {{vdd}}
vclock clk 0 {{vdd}}
{trims}vcontrol control_source 0 dc {vctrl:.4f} ac 1
rcontrol control_source vctrl 10k
{drive_sources(runner.vdd)}xdut clk vctrl trim0 trim1 trim2 trim3 drive0 drive1 pad vdd 0 revel
rpad pad 0 1meg
.control
set num_threads=1
noise v(vctrl) vcontrol dec {NOISE_POINTS} {LOW} {HIGH}
setplot noise2
print onoise_total
.endc
"""
    output = ngspice.run(ngspice.deck(f"revel control noise {run}", body, runner.header, runner.netlist), runner.folder, run)
    return ngspice.measures(output, ["onoise_total"])["onoise_total"]


def slews(runner, code, vctrl):
    """Slope of every path node at its vdd/2 crossing on the measured edge, from one whole-IP run."""
    run = runner.name("slew")
    text = runner.netlist.read_text()
    nodes = ["xdut.xclock.mid", "xdut.t0"] + [f"xdut.xcore.{resolve(text, target)}" for _, _, target, _ in CORE_PATH]
    edges = [False, True] + [rising for _, _, _, rising in CORE_PATH]
    probes = [f"v({node})" for node in nodes]
    body = f"""
{burst.parameters(code, vctrl)}
.include {ngspice.ROOT / 'benches' / 'fixture.spice'}
{burst.fine_steps(burst.EDGE - 0.25e-9, frequency=SLEW_FORCE)}
.options method=gear reltol=1e-4
.tran 1p {burst.EDGE + 1.5e-9:.6g} 0 {burst.QUIET_STEP:.6g}
.control
set num_threads=1
run
wrdata {run}.txt {' '.join(probes)}
.endc
"""
    ngspice.run(ngspice.deck(f"revel slew {run}", body, runner.header, runner.netlist), runner.folder, run)
    time, vectors = ngspice.read_columns(runner.folder / f"{run}.txt", len(probes))
    found = []
    for rising, volts in zip(edges, vectors):
        moment = burst.crossing(time, volts, runner.vdd / 2, rising, burst.EDGE - 0.3e-9)
        index = numpy.searchsorted(time, moment)
        slope = (volts[index] - volts[index - 1]) / (time[index] - time[index - 1])
        found.append(abs(slope))
    return found


def sensitivity(runner, code, vctrl, step=0.01):
    """Shift of the envelope's end (tap t5) per volt of vctrl, from two seed runs."""
    table = runner.seed([code], (vctrl - step, vctrl + step))
    return abs(table[code, vctrl + step][2][5] - table[code, vctrl - step][2][5]) / (2 * step)


def channel_jitter(runner, channel, table):
    target = burst.target_delay(channel)
    choices = burst.candidates(table, target)
    inside = [choice for choice in choices if burst.CONTROL_RANGE[0] < choice[1] < burst.CONTROL_RANGE[1]]
    if choices:
        code, vctrl = (inside or choices)[0]
    else:
        code, vctrl = burst.nearest(table, target)
        print(f"channel {channel} is bracketed by no code; noise is taken at the nearest code {code}, vctrl {vctrl} V")
    names = ["clock_input", "clock_output"] + [name for name, _, _, _ in CORE_PATH]
    noises = path_noise(runner, code, vctrl)
    terms = [(name, noise / slope) for name, noise, slope in zip(names, noises, slews(runner, code, vctrl))]
    control = control_noise(runner, code, vctrl) * sensitivity(runner, code, vctrl)
    total = figures.jitter_sum([term for _, term in terms], control)
    for name, term in terms:
        print(f"ch{channel}_{name}_fs = {term * 1e15:.2f}")
    print(f"ch{channel}_vctrl_fs = {control * 1e15:.2f}")
    print(f"ch{channel}_jitter_ps = {total * 1e12:.4f}")
    print(f"ch{channel}_code = {code}")
    print(f"ch{channel}_vctrl = {vctrl:.3f}")
    return total


def main():
    runner = burst.Runner()
    table = burst.seed_near(runner, [burst.target_delay(channel) for channel in sorted(burst.CHANNELS_MHZ)])
    results = [channel_jitter(runner, channel, table) for channel in sorted(burst.CHANNELS_MHZ)]
    print(f"jitter_ps = {spectrum.worse(results[0], results[1], higher_is_worse=True) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SimulationError as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
