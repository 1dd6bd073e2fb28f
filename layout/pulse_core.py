import os
import pya

# device sizes, as in netlist/ (w, l in um)
STAGE = {
    "mn": ("nmos", 5.4, 0.13, 2),
    "mp": ("pmos", 9.42, 0.13, 2),
    "pass": ("nmos", 2.24, 0.13, 2),
    "moscap": ("pmos", 3.0, 1.0, 2),
    "mirror": ("pmos", 8.0, 0.13, 2),
    "mirrorcap": ("nmos", 3.0, 1.0, 2),
    "s0": ("nmos", 1.0, 0.13, 1),
    "s1": ("nmos", 2.0, 0.13, 2),
    "s2": ("nmos", 4.0, 0.13, 4),
    "k0": ("pmos", 0.15, 0.13, 1),
    "k1": ("pmos", 0.15, 0.13, 1),
    "k2": ("pmos", 0.15, 0.13, 1),
}
TRIM_CAPS = [(3.72, 3.72), (3.72, 7.45), (7.45, 7.45)]

# tap buffers, one per tap: the shared first inverter, the base second gate, and one boost gate
# per drive bit (NOR2 "up" gates on the even taps, NAND2 "down" gates on the odd ones)
FIRST = {
    "up": {"n": ("nmos", 4.0, 0.13, 2), "p": ("pmos", 2.5, 0.13, 1)},
    "down": {"n": ("nmos", 1.1, 0.13, 1), "p": ("pmos", 6.0, 0.13, 2)},
}
SECOND = {
    "up": {"n": ("nmos", 1.8, 0.13, 1), "p": ("pmos", 14.56, 0.13, 5)},
    "down": {"n": ("nmos", 10.08, 0.13, 4), "p": ("pmos", 2.15, 0.13, 1)},
    "end": {"n": ("nmos", 0.37, 0.13, 1), "p": ("pmos", 3.0, 0.13, 1)},
    "light": {"n": ("nmos", 3.0, 0.13, 1), "p": ("pmos", 0.64, 0.13, 1)},
    "up_t2": {"n": ("nmos", 0.7, 0.13, 1), "p": ("pmos", 5.7, 0.13, 2)},
    "up_t6": {"n": ("nmos", 1.19, 0.13, 1), "p": ("pmos", 9.6, 0.13, 4)},
}
BUFFER_KINDS = ["up", "down", "up", "down", "up", "down", "up", "down", "up"]  # first inverters
SECOND_KINDS = ["end", "light", "up_t2", "down", "up", "down", "up_t6", "light", "end"]


def up_gate(wp, ngp, wq, ngq, wn):
    return {"switch": ("pmos", wp, 0.13, ngp), "static": ("pmos", wq, 0.13, ngq),
            "switch_pull": ("nmos", wn, 0.13, 1), "hold": ("nmos", 0.5, 0.13, 1)}


def down_gate(wn, ngn, wq, ngq, wp):
    return {"switch": ("nmos", wn, 0.13, ngn), "static": ("nmos", wq, 0.13, ngq),
            "switch_pull": ("pmos", wp, 0.13, 1), "hold": ("pmos", 0.5, 0.13, 1)}


# (boost0, boost1) of each tap, as in netlist/tap_buffer.spice
BOOST = [
    (up_gate(2.79, 2, 6.99, 3, 0.24), up_gate(4.31, 2, 10.78, 5, 0.396)),
    (down_gate(2.04, 1, 5.1, 3, 0.315), down_gate(2.9, 2, 7.25, 3, 0.516)),
    (up_gate(2.79, 2, 6.99, 3, 0.24), up_gate(4.31, 2, 10.78, 5, 0.396)),
    (down_gate(3.53, 2, 8.8, 4, 0.555), down_gate(5.02, 3, 12.53, 6, 0.888)),
    (up_gate(6.12, 3, 15.29, 7, 0.54), up_gate(9.43, 4, 23.59, 10, 0.864)),
    (down_gate(4.08, 2, 10.2, 5, 0.645), down_gate(5.81, 3, 14.52, 6, 1.03)),
    (up_gate(3.99, 2, 9.96, 4, 0.345), up_gate(6.14, 3, 15.37, 7, 0.564)),
    (down_gate(2.04, 1, 5.1, 3, 0.315), down_gate(2.9, 2, 7.25, 3, 0.516)),
    (up_gate(2.79, 2, 6.99, 3, 0.24), up_gate(4.31, 2, 10.78, 5, 0.396)),
]
DRIVE_INVERTER = {"n": ("nmos", 0.3, 0.13, 1), "p": ("pmos", 0.6, 0.13, 1)}

# combining stacks in taper order, each with its base part and its two boost parts
# (base, boost0, boost1), as in netlist/comb_nand.spice and netlist/comb_nor.spice
STACKS = [
    (("nmos", 1.36, 0.13, 1), ("nmos", 0.27, 0.13, 1), ("nmos", 0.54, 0.13, 2)),
    (("pmos", 9.85, 0.13, 4), ("pmos", 1.97, 0.13, 2), ("pmos", 3.94, 0.13, 2)),
    (("nmos", 10.0, 0.13, 4), ("nmos", 2.0, 0.13, 2), ("nmos", 4.0, 0.13, 2)),
    (("pmos", 35.76, 0.13, 10), ("pmos", 7.15, 0.13, 2), ("pmos", 14.31, 0.13, 4)),
    (("nmos", 23.18, 0.13, 10), ("nmos", 4.64, 0.13, 2), ("nmos", 9.27, 0.13, 4)),
    (("pmos", 30.42, 0.13, 10), ("pmos", 6.08, 0.13, 2), ("pmos", 12.17, 0.13, 4)),
    (("nmos", 6.75, 0.13, 3), ("nmos", 1.35, 0.13, 2), ("nmos", 2.7, 0.13, 2)),
    (("pmos", 3.25, 0.13, 2), ("pmos", 0.65, 0.13, 2), ("pmos", 1.3, 0.13, 2)),
]

# the mirrors are drawn in fingers that fit the rows; they merge back into one device in LVS
BIAS = {
    "replica_n": ("nmos", 1.12, 0.13, 1),
    "top": ("pmos", 8.0, 1.0, 2),
    "copy": ("pmos", 8.0, 1.0, 2),
    "sink_diode": ("nmos", 8.0, 1.0, 4),
    "sink": ("nmos", 8.0, 1.0, 4),
    "replica_p": ("pmos", 4.0, 0.13, 1),
    "decap": ("pmos", 8.0, 1.0, 2),
}
BIAS_RESISTOR = (0.5, 18.5, 15)

TARGET = os.environ.get("LAYOUT_CELL", "pulse_core")
OUTPUT = os.environ.get("LAYOUT_GDS", "build/%s.gds" % TARGET)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(TARGET)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}


# drawing helpers

def snap(value):
    return round(value * 200) / 200


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def hwire(name, x1, x2, y, width=0.3):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via(x, y, low, high):
    x, y = snap(x), snap(y)
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        metal = METALS[index]
        half = 0.15 if metal == "m1" else 0.2
        box(metal, x - half, y - half, x + half, y + half)
        if index < last:
            box(CUTS[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, text, x, y, port=True, half=0.15):
    box(name, x - half, y - half, x + half, y + half)
    pin = PIN[name] if port else TEXT[name]
    top.shapes(layout.layer(*pin)).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))
    if port:
        top.shapes(layout.layer(*pin)).insert(pya.DBox(snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half))


# kit cells, one variant each

cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return cells[key]


def extent(cell, name):
    return pya.Region(cell.begin_shapes_rec(layer[name]))


class Mos:
    """A placed transistor. Its outer side faces the rail and carries the even stripes on a
    metal1 bar; the odd stripes join on a metal2 strap; the gates join on a poly bar on the
    inner side with a metal1 bar over its contacts."""

    def __init__(self, spec, x, y, flip=False, tie=False):
        kind, w, l, ng = spec
        cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        transform = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y))
        top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        self.sign = -1 if flip else 1
        self.y0 = y
        dbu = layout.dbu
        height = extent(cell, "activ").bbox().top * dbu
        width = extent(cell, "activ").bbox().right * dbu
        contacts = sorted({(p.bbox().left + p.bbox().right) // 2 * dbu for p in extent(cell, "cont").each()})
        gates = sorted({(p.bbox().left + p.bbox().right) // 2 * dbu for p in extent(cell, "poly").each()})
        self.height = height
        self.left, self.right = x, x + width
        self.stripes = [x + c for c in contacts]
        self.gates = [x + g for g in gates]
        even, odd = self.stripes[0::2], self.stripes[1::2]

        # outer bar
        self.bar_y = self.y(-0.47)
        reach = self.stripes if tie else even
        box("m1", reach[0] - 0.08, self.y(-0.6), reach[-1] + 0.08, self.y(-0.34))
        for sx in reach:
            box("m1", sx - 0.08, self.y(-0.6), sx + 0.08, self.y(0.1))

        # odd strap
        self.strap_y = self.y(height / 2)
        if not tie:
            box("m2", odd[0] - 0.2, self.strap_y - 0.2, odd[-1] + 0.2, self.strap_y + 0.2)
            for sx in odd:
                via(sx, self.strap_y, "m1", "m2")

        # gate bar
        half = max(l / 2, 0.15)
        box("poly", self.gates[0] - half, self.y(height + 0.1), self.gates[-1] + half, self.y(height + 0.48))
        for gx in self.gates:
            box("cont", gx - 0.08, self.y(height + 0.25), gx + 0.08, self.y(height + 0.41))
        self.gate_y = self.y(height + 0.33)
        box("m1", self.gates[0] - 0.2, self.y(height + 0.2), self.gates[-1] + 0.2, self.y(height + 0.46))
        self.even, self.odd = even, odd

    def y(self, local):
        return self.y0 + self.sign * local

    def to_rail(self, rail_edge):
        box("m1", self.stripes[0] - 0.08, self.y(-0.34), self.stripes[-1] + 0.08, rail_edge)

    def bar_to(self, x):
        hwire("m1", self.stripes[0], x, self.bar_y, 0.26)

    def strap_to(self, x):
        hwire("m2", self.odd[0], x, self.strap_y, 0.4)

    def gate_to(self, x):
        hwire("m1", self.gates[0], x, self.gate_y, 0.26)


# floorplan

def width(spec):
    kind, w, l, ng = spec
    return ng * (l + 0.38) + 0.3


def finger(spec):
    kind, w, l, ng = spec
    # a finger under 0.3 um gets a 0.3 um contact head at each end
    return max(int(w / ng / 0.005 + 1e-6) * 0.005, 0.3)


COLUMN_DEVICES = [
    [spec for first in FIRST.values() for spec in first.values()],
    [spec for second in SECOND.values() for spec in second.values()],
    [STAGE["mn"], STAGE["mp"]],
    [STAGE["pass"], STAGE["moscap"]],
    [STAGE["mirrorcap"], STAGE["mirror"]],
    [STAGE["s0"], STAGE["k0"]], [STAGE["s1"], STAGE["k1"]], [STAGE["s2"], STAGE["k2"]],
]
COLUMNS = [max(width(spec) for spec in devices) for devices in COLUMN_DEVICES]
# wide gaps keep the tap risers apart from the pass-gate nodes beside them
GAPS = [1.0, 1.0, 2.0, 2.0, 1.0, 1.0, 1.0, 1.0]
column_x = [sum(COLUMNS[:i]) + sum(GAPS[:i]) for i in range(len(COLUMNS))]
PITCH = round(column_x[-1] + COLUMNS[-1] + GAPS[-1] + 0.05, 1)
TALLEST_N = max(finger(spec) for devices in COLUMN_DEVICES for spec in devices if spec[0] == "nmos")
TALLEST_P = max(finger(spec) for devices in COLUMN_DEVICES for spec in devices if spec[0] == "pmos")


def gap(column, track):
    return column_x[column] + COLUMNS[column] + (0.45 if track == 0 else GAPS[column] - 0.45)


Y_N = 0.0
VSS_RAIL = (-2.0, -0.9)
N_GATES = Y_N + TALLEST_N
TRACK = {name: N_GATES + 1.0 + 0.7 * i for i, name in enumerate(["tap", "mid", "vctrl", "vmirror", "trim0", "trim1", "trim2"])}
P_GATES = TRACK["trim2"] + 1.025
Y_P = P_GATES + TALLEST_P
VDD_RAIL = (Y_P + 0.9, Y_P + 2.3)
Y_CAP = VDD_RAIL[1] + 1.4
TAP_X = gap(2, 0)
LANDING_X = gap(3, 0)

# each bottom plate sits over its own switch's riser, so the off plates carry little wiring;
# the last riser falls under the middle plate and steps right on metal4 below the plates
RISERS = [gap(5 + bit, 0) for bit in range(3)]
footprints = [w + 1.2 for w, l in TRIM_CAPS]
CAP_X = [RISERS[0] + 0.3 - footprints[0]]
CAP_X.append(CAP_X[0] + footprints[0] + 0.64)
CAP_X.append(CAP_X[1] + footprints[1] + 0.64)
CONTACT_X = [RISERS[0], RISERS[1], CAP_X[2] + 0.45]

# the boost gates hang in a row of their own under the slices: NMOS under the slices' ground
# rail, the gate bars facing the PMOS, and a supply rail of their own below
gate_devices = [spec for pair in BOOST for gate in pair for spec in gate.values()] + list(DRIVE_INVERTER.values())
TALLEST_GATE_N = max(finger(spec) for spec in gate_devices if spec[0] == "nmos")
TALLEST_GATE_P = max(finger(spec) for spec in gate_devices if spec[0] == "pmos")
G_N_GATES = VSS_RAIL[0] - 0.9 - TALLEST_GATE_N
GTRACK = {name: G_N_GATES - 1.0 - 0.7 * i for i, name in enumerate(["mid", "drive0", "drive1", "disable0", "disable1"])}
G_P_GATES = GTRACK["disable1"] - 1.025
GATE_VDD = (G_P_GATES - TALLEST_GATE_P - 2.3, G_P_GATES - TALLEST_GATE_P - 0.9)
# the boost routes run on metal5 from their gates to the stacks, boost1 below boost0
BOOST_TRACK = [VSS_RAIL[0] - 1.2, VSS_RAIL[0] - 2.8]

# combining stacks: NMOS under a ground rail of their own, the pad bus, PMOS over the stack supply
TALLEST_STACK_N = max(finger(spec) for parts in STACKS for spec in parts if spec[0] == "nmos")
TALLEST_STACK_P = max(finger(spec) for parts in STACKS for spec in parts if spec[0] == "pmos")
STACK_VSS = (GATE_VDD[0] - 2.8, GATE_VDD[0] - 1.7)
Y_STACK_N = STACK_VSS[0] - 0.9
PAD_BUS = (Y_STACK_N - TALLEST_STACK_N - 3.0, Y_STACK_N - TALLEST_STACK_N - 1.0)
Y_STACK_P = PAD_BUS[0] - 0.96 - TALLEST_STACK_P
STACK_VDD = (Y_STACK_P - 2.3, Y_STACK_P - 0.9)
EDGE_X = gap(1, 0)
EDGE_BOTTOM = Y_STACK_P + min(finger(parts[0]) for parts in STACKS if parts[0][0] == "pmos") - 0.1

# each stack's parts sit in fixed slots from its two edge risers, the base next to the risers and
# boost1, then boost0, inboard, so that every boost route has the same length in every stack
STACK_MARGIN = 1.0
STACK_GAP = 0.9
SLOT = {}
for kind in ("nmos", "pmos"):
    widest = [max(width(parts[i]) for parts in STACKS if parts[0][0] == kind) for i in range(3)]
    early_boost1 = STACK_MARGIN + widest[0] + STACK_GAP
    early_boost0 = early_boost1 + widest[2] + STACK_GAP
    late_boost1 = -(STACK_MARGIN + widest[0] + STACK_GAP + widest[2])
    late_boost0 = late_boost1 - STACK_GAP - widest[1]
    SLOT[kind] = {"early": (early_boost0, early_boost1), "late": (late_boost0, late_boost1)}


def rail(y_range, x1, x2, taps, kind):
    box("m1", x1, y_range[0], x2, y_range[1])
    box("m2", x1, y_range[0] + 0.1, x2, y_range[1] - 0.1)
    middle = (y_range[0] + y_range[1]) / 2
    x = x1 + 0.6
    while x < x2 - 0.6:
        box("via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
        x += 1.2
    for tx in taps:
        if kind == "ptap1":
            cell = pcell("ptap1", w="0.78u", l="0.78u")
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(tx - 0.39), snap(middle - 0.39)))))
        else:
            cell = pcell("ntap1", w="1u", l="1u")
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(tx - 0.5), snap(middle - 0.5)))))


# the slice's devices line up at their gates, so every gate bar of a row sits at one height
# and the tap's gate risers have the same length in both buffer variants
def lower(spec, x, tie=False):
    return Mos(spec, x, N_GATES - finger(spec), tie=tie)


def upper(spec, x, tie=False):
    return Mos(spec, x, P_GATES + finger(spec), flip=True, tie=tie)


def stage_slice(x0, tap, dummy=False):
    """One delay stage with the tap buffer on its input. The dummy keeps the stage's inverter
    alone, so the last tap sees the load of every other tap. Returns the boost outputs."""
    X = [x0 + cx for cx in column_x]
    G = lambda column, track: x0 + gap(column, track)
    outputs = tap_buffer(x0, tap) if tap is not None else {}

    # inverter
    mn = lower(STAGE["mn"], X[2])
    mp = upper(STAGE["mp"], X[2])
    mn.to_rail(VSS_RAIL[1])
    mp.to_rail(VDD_RAIL[0])
    vwire("m1", mn.gates[0], mn.gate_y, mp.gate_y, 0.26)
    via(mn.gates[0], TRACK["tap"], "m1", "m2")
    out_x = G(2, 0)
    mn.strap_to(out_x)
    mp.strap_to(out_x)
    via(out_x, mn.strap_y, "m2", "m3")
    via(out_x, mp.strap_y, "m2", "m3")
    if dummy:
        vwire("m3", out_x, mn.strap_y, mp.strap_y)
        return outputs
    vwire("m3", out_x, mn.strap_y, mp.strap_y)
    via(out_x, TRACK["tap"], "m2", "m3")
    hwire("m2", out_x, mn.gates[0] + PITCH, TRACK["tap"])

    # rising-edge branch
    passgate = lower(STAGE["pass"], X[3])
    moscap = upper(STAGE["moscap"], X[3], tie=True)
    moscap.to_rail(VDD_RAIL[0])
    cnode_x = G(2, 1)
    passgate.bar_to(cnode_x)
    moscap.gate_to(cnode_x)
    via(cnode_x, passgate.bar_y, "m1", "m3")
    via(cnode_x, moscap.gate_y, "m1", "m3")
    vwire("m3", cnode_x, passgate.bar_y, moscap.gate_y)
    vwire("m1", passgate.gates[0], passgate.gate_y, TRACK["vctrl"], 0.26)
    via(passgate.gates[0], TRACK["vctrl"], "m1", "m4")

    # falling-edge branch
    mirrorcap = lower(STAGE["mirrorcap"], X[4], tie=True)
    mirror = upper(STAGE["mirror"], X[4])
    mirrorcap.to_rail(VSS_RAIL[1])
    node_x = G(3, 1)
    branch_x = G(3, 0)
    mirror.bar_to(node_x)
    mirrorcap.gate_to(node_x)
    via(node_x, mirror.bar_y, "m1", "m3")
    via(node_x, mirrorcap.gate_y, "m1", "m3")
    vwire("m3", node_x, mirror.bar_y, mirrorcap.gate_y)
    passgate.strap_to(branch_x)
    mirror.strap_to(branch_x)
    via(branch_x, passgate.strap_y, "m2", "m3")
    via(branch_x, mirror.strap_y, "m2", "m3")
    via(branch_x, TRACK["tap"], "m2", "m3")
    vwire("m3", branch_x, passgate.strap_y, Y_CAP + 2.6)
    vwire("m1", mirror.gates[0], mirror.gate_y, TRACK["vmirror"], 0.26)
    via(mirror.gates[0], TRACK["vmirror"], "m1", "m4")

    # trim switches, plate keepers and their capacitors
    for bit in range(3):
        switch = lower(STAGE["s%d" % bit], X[5 + bit])
        keeper = upper(STAGE["k%d" % bit], X[5 + bit])
        switch.to_rail(VSS_RAIL[1])
        vwire("m1", switch.gates[0], switch.gate_y, keeper.gate_y, 0.26)
        via(switch.gates[0], TRACK["trim%d" % bit], "m1", "m4")
        riser = G(5 + bit, 0)
        switch.strap_to(riser)
        keeper.strap_to(riser)
        via(riser, switch.strap_y, "m2", "m3")
        via(riser, keeper.strap_y, "m2", "m3")
        via(keeper.stripes[0], keeper.bar_y, "m1", "m2")
        vwire("m2", keeper.stripes[0], keeper.bar_y, mirror.strap_y, 0.4)
        hwire("m2", mirror.odd[0], keeper.stripes[0], mirror.strap_y, 0.4)
        contact_x = x0 + CONTACT_X[bit]
        if CONTACT_X[bit] == RISERS[bit]:
            vwire("m3", riser, switch.strap_y, Y_CAP + 0.3)
            via(riser, Y_CAP + 0.3, "m3", "m5")
        else:
            step_y = Y_CAP - 0.7
            vwire("m3", riser, switch.strap_y, step_y)
            via(riser, step_y, "m3", "m4")
            hwire("m4", riser, contact_x, step_y)
            vwire("m4", contact_x, step_y, Y_CAP + 0.3)
            via(contact_x, Y_CAP + 0.3, "m4", "m5")
        w, l = TRIM_CAPS[bit]
        cap = pcell("cmim", w="%gu" % w, l="%gu" % l)
        top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(snap(x0 + CAP_X[bit] + 0.6), snap(Y_CAP + 0.6)))))

    # top plates
    plates = [(x0 + CAP_X[bit] + 0.86, x0 + CAP_X[bit] + 0.34 + TRIM_CAPS[bit][0]) for bit in range(3)]
    landing_x = x0 + LANDING_X
    box("tm1", landing_x - 0.82, Y_CAP + 1.78, plates[0][0] + 0.5, Y_CAP + 3.42)
    box("tm1", plates[0][1] - 0.5, Y_CAP + 1.78, plates[1][0] + 0.5, Y_CAP + 3.42)
    box("tm1", plates[1][1] - 0.5, Y_CAP + 1.78, plates[2][0] + 0.5, Y_CAP + 3.42)
    box("topvia1", landing_x - 0.21, Y_CAP + 2.6 - 0.21, landing_x + 0.21, Y_CAP + 2.6 + 0.21)
    box("m5", landing_x - 0.31, Y_CAP + 2.6 - 0.31, landing_x + 0.31, Y_CAP + 2.6 + 0.31)
    via(landing_x, Y_CAP + 2.6, "m3", "m5")
    return outputs


def tap_wiring(x0):
    """The wires of a stage output without its devices, ahead of the row, so that t0 carries
    the wire load of every other tap."""
    out_x, branch_x = x0 + gap(2, 0), x0 + gap(3, 0)
    mirror_y = P_GATES + finger(STAGE["mirror"]) / 2
    vwire("m3", out_x, N_GATES - finger(STAGE["mn"]) / 2, P_GATES + finger(STAGE["mp"]) / 2)
    vwire("m3", branch_x, N_GATES - finger(STAGE["pass"]) / 2, Y_CAP + 2.6)
    for x in (out_x, branch_x):
        via(x, TRACK["tap"], "m2", "m3")
    hwire("m2", branch_x, x0 + column_x[7] + 0.15, mirror_y, 0.4)
    via(branch_x, Y_CAP + 2.6, "m3", "m5")
    box("m5", branch_x - 0.31, Y_CAP + 2.6 - 0.31, branch_x + 0.31, Y_CAP + 2.6 + 0.31)
    box("topvia1", branch_x - 0.21, Y_CAP + 2.6 - 0.21, branch_x + 0.21, Y_CAP + 2.6 + 0.21)
    box("tm1", branch_x - 0.82, Y_CAP + 1.78, x0 + CAP_X[0] + 0.86 + 0.5, Y_CAP + 3.42)


def gate_lower(spec, x):
    return Mos(spec, x, G_N_GATES + finger(spec), flip=True)


def gate_upper(spec, x):
    return Mos(spec, x, G_P_GATES - finger(spec))


def boost_gate(x, sizes, static_track):
    """One boost gate from x on: the switching and static devices in series on one side, the
    switching pull and the hold device in parallel on the other, each pair on one gate line.
    Returns its output's riser and the gate's right edge."""
    nand = sizes["switch"][0] == "nmos"
    series_row, parallel_row = (gate_lower, gate_upper) if nand else (gate_upper, gate_lower)
    series_rail, parallel_rail = (VSS_RAIL[0], GATE_VDD[1]) if nand else (GATE_VDD[1], VSS_RAIL[0])
    switch = series_row(sizes["switch"], x)
    static = series_row(sizes["static"], x + width(sizes["switch"]) + 1.0)
    pull = parallel_row(sizes["switch_pull"], x)
    hold = parallel_row(sizes["hold"], static.left)
    static.to_rail(series_rail)
    pull.to_rail(parallel_rail)
    hold.to_rail(parallel_rail)

    # series node
    middle_x = static.left - 0.5
    switch.bar_to(middle_x)
    via(middle_x, switch.bar_y, "m1", "m2")
    vwire("m2", middle_x, switch.bar_y, static.strap_y, 0.4)
    static.strap_to(middle_x)

    # output
    out_x = x - 0.45
    switch.strap_to(out_x)
    low, high = sorted((pull.strap_y, hold.strap_y))
    box("m2", out_x - 0.2, low - 0.2, hold.odd[-1] + 0.2, high + 0.2)
    via(out_x, switch.strap_y, "m2", "m3")
    via(out_x, pull.strap_y, "m2", "m3")

    # inputs
    vwire("m1", switch.gates[0], switch.gate_y, pull.gate_y, 0.26)
    vwire("m1", static.gates[0], static.gate_y, hold.gate_y, 0.26)
    via(switch.gates[0], GTRACK["mid"], "m1", "m2")
    via(static.gates[0], GTRACK[static_track], "m1", "m4")
    return out_x, (switch.strap_y, pull.strap_y), switch.gates[0], static.right


def tap_buffer(x0, tap):
    X = [x0 + cx for cx in column_x]
    G = lambda column, track: x0 + gap(column, track)
    first = FIRST[BUFFER_KINDS[tap]]
    second = SECOND[SECOND_KINDS[tap]]
    first_n = lower(first["n"], X[0])
    first_p = upper(first["p"], X[0])
    first_n.to_rail(VSS_RAIL[1])
    first_p.to_rail(VDD_RAIL[0])
    vwire("m1", first_n.gates[0], first_n.gate_y, first_p.gate_y, 0.26)
    via(first_n.gates[0], TRACK["tap"], "m1", "m2")
    mid_x = G(0, 0)
    first_n.strap_to(mid_x)
    first_p.strap_to(mid_x)
    via(mid_x, first_n.strap_y, "m2", "m3")
    via(mid_x, first_p.strap_y, "m2", "m3")
    vwire("m3", mid_x, GTRACK["mid"], first_p.strap_y)
    second_n = lower(second["n"], X[1])
    second_p = upper(second["p"], X[1])
    second_n.to_rail(VSS_RAIL[1])
    second_p.to_rail(VDD_RAIL[0])
    vwire("m1", second_n.gates[0], second_n.gate_y, second_p.gate_y, 0.26)
    via(mid_x, TRACK["mid"], "m2", "m3")
    via(second_n.gates[0], TRACK["mid"], "m1", "m2")
    hwire("m2", mid_x, second_n.gates[0], TRACK["mid"])
    edge_x = G(1, 0)
    second_n.strap_to(edge_x)
    second_p.strap_to(edge_x)
    via(edge_x, second_n.strap_y, "m2", "m3")
    via(edge_x, second_p.strap_y, "m2", "m3")
    vwire("m3", edge_x, EDGE_BOTTOM, second_p.strap_y)

    # boost gates in the gate row, fed from mid; even taps take the inverted drive bits
    x = edge_x + 1.1
    outputs = []
    last_gate = mid_x
    for bit in (1, 0):
        nand = BOOST[tap][bit]["switch"][0] == "nmos"
        static_track = ("drive%d" if nand else "disable%d") % bit
        out_x, straps, gate_x, right = boost_gate(x, BOOST[tap][bit], static_track)
        low = min(straps + (BOOST_TRACK[bit],))
        high = max(straps + (BOOST_TRACK[bit],))
        vwire("m3", out_x, low, high, 0.4)
        via(out_x, BOOST_TRACK[bit], "m3", "m5")
        outputs.append((bit, out_x))
        last_gate = gate_x
        x = right + 1.1
    via(mid_x, GTRACK["mid"], "m2", "m3")
    hwire("m2", mid_x, last_gate, GTRACK["mid"])
    return dict(outputs)


def drive_inverter(x, bit):
    n = gate_lower(DRIVE_INVERTER["n"], x)
    p = gate_upper(DRIVE_INVERTER["p"], x)
    n.to_rail(VSS_RAIL[0])
    p.to_rail(GATE_VDD[1])
    vwire("m1", n.gates[0], n.gate_y, p.gate_y, 0.26)
    via(n.gates[0], GTRACK["drive%d" % bit], "m1", "m4")
    out_x = n.right + 0.45
    n.strap_to(out_x)
    p.strap_to(out_x)
    via(out_x, n.strap_y, "m2", "m3")
    via(out_x, p.strap_y, "m2", "m3")
    vwire("m3", out_x, n.strap_y, p.strap_y)
    via(out_x, GTRACK["disable%d" % bit], "m3", "m4")


def buses(x1, x2):
    for name in ["vctrl", "vmirror", "trim0", "trim1", "trim2"]:
        hwire("m4", x1, x2, TRACK[name])


def stack_part(spec, x, nmos):
    y = Y_STACK_N if nmos else Y_STACK_P
    return Mos(spec, x, y, flip=nmos)


def stack(parts, x_early, x_late):
    """One combining stack between the edges of its two taps: in each part the early device at
    the pad and the late one at the rail. The base part's gates take the edge risers; the boost
    parts' gates take metal5 drops, returned as (bit, side, x, y)."""
    base = parts[0]
    kind = base[0]
    nmos = kind == "nmos"
    rail_edge = STACK_VSS[0] if nmos else STACK_VDD[1]
    pad_y = PAD_BUS[1] - 0.3 if nmos else PAD_BUS[0] + 0.3
    early = [stack_part(base, x_early + STACK_MARGIN, nmos)]
    late = [stack_part(base, x_late - STACK_MARGIN - width(base), nmos)]
    for bit in (0, 1):
        early.append(stack_part(parts[1 + bit], x_early + SLOT[kind]["early"][bit], nmos))
        late.append(stack_part(parts[1 + bit], x_late + SLOT[kind]["late"][bit], nmos))
    drops = []
    # series nodes on metal3 toward the rail, the boost0 line nearest, the base line farthest
    for level, (e, l) in zip((2, 0, 1), zip(early, late)):
        l.to_rail(rail_edge)
        line_y = e.y(-0.47 - 0.7 * level)
        via(e.stripes[0], e.bar_y, "m1", "m3")
        vwire("m3", e.stripes[0], e.bar_y, line_y)
        via(l.odd[0], l.strap_y, "m2", "m3")
        vwire("m3", l.odd[0], l.strap_y, line_y)
        hwire("m3", e.stripes[0], l.odd[0], line_y)
        for sx in e.odd:
            via(sx, e.strap_y, "m2", "m3")
            vwire("m3", sx, e.strap_y, pad_y)
            via(sx, pad_y, "m3", "m4")

    # inputs
    early[0].gate_to(x_early)
    late[0].gate_to(x_late)
    via(x_early, early[0].gate_y, "m1", "m3")
    via(x_late, late[0].gate_y, "m1", "m3")
    for bit in (0, 1):
        for side, device in (("early", early[1 + bit]), ("late", late[1 + bit])):
            drop_x = device.left - 0.35
            device.gate_to(drop_x)
            via(drop_x, device.gate_y, "m1", "m5")
            drops.append((bit, side, drop_x, device.gate_y))
    return drops


def resistor(x, y):
    w, l, bends = BIAS_RESISTOR
    cell = pcell("rhigh", w="%gu" % w, l="%gu" % l, b=bends)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    pins = sorted(extent(cell, "m1").each(), key=lambda polygon: polygon.bbox().left)
    return [(x + pin.bbox().center().x * layout.dbu, y + pin.bbox().center().y * layout.dbu) for pin in pins]


def mirror_bias(x0):
    column = [max(width(BIAS[a]), width(BIAS[b])) for a, b in
              [("replica_n", "top"), ("sink_diode", "copy"), ("sink", "decap"), ("replica_p", "replica_p")]]
    # the wider third gap keeps the two resistors apart
    x = [x0]
    for w, space in zip(column[:-1], (1.6, 1.6, 2.6)):
        x.append(x[-1] + w + space)
    replica_n = lower(BIAS["replica_n"], x[0])
    mirror_top = upper(BIAS["top"], x[0])
    sink_diode = lower(BIAS["sink_diode"], x[1])
    copy = upper(BIAS["copy"], x[1])
    sink = lower(BIAS["sink"], x[2])
    decap = upper(BIAS["decap"], x[2], tie=True)
    replica_p = upper(BIAS["replica_p"], x[3])
    sink_diode.to_rail(VSS_RAIL[1])
    sink.to_rail(VSS_RAIL[1])
    for device in (mirror_top, copy, decap):
        device.to_rail(VDD_RAIL[0])
    track = [x[i] + column[i] + 0.45 for i in range(4)]
    spare = [x[i] + column[i] + 1.15 for i in range(4)]

    # replica of one pass gate finger
    vwire("m1", replica_n.gates[0], replica_n.gate_y, TRACK["vctrl"], 0.26)
    via(replica_n.gates[0], TRACK["vctrl"], "m1", "m4")

    # its current, mirrored into the sink
    for n_side, p_side, riser in ((replica_n, mirror_top, track[0]), (sink_diode, copy, track[1])):
        n_side.strap_to(riser)
        p_side.strap_to(riser)
        via(riser, n_side.strap_y, "m2", "m3")
        via(riser, p_side.strap_y, "m2", "m3")
        vwire("m3", riser, n_side.strap_y, p_side.strap_y)
    mirror_top.gate_to(copy.gates[0])
    via(track[0], mirror_top.gate_y, "m1", "m3")
    sink_diode.gate_to(sink.gates[0])
    via(track[1], sink_diode.gate_y, "m1", "m3")

    # vmirror, from the sink and the mirror pass gate replica
    sink.strap_to(track[2])
    replica_p.strap_to(track[2])
    via(track[2], sink.strap_y, "m2", "m3")
    via(track[2], replica_p.strap_y, "m2", "m3")
    vwire("m3", track[2], sink.strap_y, replica_p.strap_y)
    decap.gate_to(replica_p.gates[0])
    via(track[2], decap.gate_y, "m1", "m3")
    via(track[2], TRACK["vmirror"], "m3", "m4")

    # the two matched resistors sit above the supply rail, out of the well
    y = VDD_RAIL[1] + 2.95
    level_x, reflected_x = spare[0], spare[3]
    ground_pin, level_pin = resistor(level_x - 10.45, y)
    supply_pin, reflected_pin = resistor(reflected_x - 10.45, y)
    replica_n.bar_to(level_x)
    via(level_x, replica_n.bar_y, "m1", "m3")
    via(level_x, level_pin[1], "m1", "m3")
    vwire("m3", level_x, replica_n.bar_y, level_pin[1])
    replica_p.bar_to(reflected_x)
    via(reflected_x, replica_p.bar_y, "m1", "m3")
    via(reflected_x, reflected_pin[1], "m1", "m3")
    vwire("m3", reflected_x, replica_p.bar_y, reflected_pin[1])
    via(ground_pin[0], ground_pin[1], "m1", "m3")
    vwire("m3", ground_pin[0], ground_pin[1], sum(VSS_RAIL) / 2)
    via(ground_pin[0], sum(VSS_RAIL) / 2, "m2", "m3")
    vwire("m1", supply_pin[0], supply_pin[1], VDD_RAIL[1] - 0.3)
    return reflected_x


SLICES = len(BUFFER_KINDS)

if TARGET == "sci_stage":
    stage_slice(0.0, None)
    rail(VSS_RAIL, -2.0, PITCH, [x * 5.0 + 1.0 for x in range(int(PITCH / 5.0))], "ptap1")
    rail(VDD_RAIL, -2.0, PITCH, [x * 10.0 + 3.0 for x in range(int(PITCH / 10.0))], "ntap1")
    box("nwell", -2.0, P_GATES - 0.7, PITCH, VDD_RAIL[1] + 1.3)
    buses(-2.0, PITCH)
    label("m2", "in", -1.5, TRACK["tap"])
    hwire("m2", -1.5, column_x[2] + 0.4, TRACK["tap"])
    label("m2", "out", PITCH - 1.0, TRACK["tap"])
    for name in ["vctrl", "vmirror", "trim0", "trim1", "trim2"]:
        label("m4", name, -1.5, TRACK[name])
    label("m1", "vss", -1.5, sum(VSS_RAIL) / 2)
    label("m1", "vdd", -1.5, sum(VDD_RAIL) / 2)
else:
    # delay line, one slice per stage, the dummy last
    boost_outputs = []
    for k in range(SLICES):
        boost_outputs.append(stage_slice(k * PITCH, k, dummy=k + 1 == SLICES))
        if k + 1 < SLICES:
            label("m2", "t%d" % (k + 1), k * PITCH + TAP_X + 1.0, TRACK["tap"], port=False)
    t0_x = TAP_X - PITCH
    tap_wiring(-PITCH)
    hwire("m2", t0_x, column_x[2] + 0.405, TRACK["tap"])
    label("m2", "t0", t0_x, TRACK["tap"])

    # stacks between the edges of their taps
    drops = {(k, bit): [] for k in range(SLICES) for bit in (0, 1)}
    for j, parts in enumerate(STACKS):
        for bit, side, x, y in stack(parts, j * PITCH + EDGE_X, (j + 1) * PITCH + EDGE_X):
            drops[(j if side == "early" else j + 1, bit)].append((x, y))
    box("m4", EDGE_X, PAD_BUS[0], (SLICES - 1) * PITCH + EDGE_X, PAD_BUS[1])
    label("m4", "pad", EDGE_X + 0.5 * PITCH, sum(PAD_BUS) / 2)

    # boost routes: each boost gate's output along its metal5 track, dropping to its stacks
    for (k, bit), points in drops.items():
        track_y = BOOST_TRACK[bit]
        xs = [boost_outputs[k][bit]] + [x for x, y in points]
        hwire("m5", min(xs), max(xs), track_y)
        for x, y in points:
            vwire("m5", x, y, track_y)

    right = mirror_bias(SLICES * PITCH + 1.0) + 3.0
    left = -8.0

    # supplies, with the wells and substrate tied along every rail
    ptaps = [left + 1.0 + 5.0 * i for i in range(int((right - left - 2.0) / 5.0) + 1)]
    ntaps = [left + 2.0 + 10.0 * i for i in range(int((right - left - 4.0) / 10.0) + 1)]
    rail(VSS_RAIL, left, right, ptaps, "ptap1")
    rail(VDD_RAIL, left, right, ntaps, "ntap1")
    rail(GATE_VDD, left, right, ntaps, "ntap1")
    rail(STACK_VSS, left, right, ptaps, "ptap1")
    rail(STACK_VDD, left, right, ntaps, "ntap1")
    box("nwell", left, P_GATES - 0.7, right, VDD_RAIL[1] + 1.3)
    box("nwell", left, GATE_VDD[0] - 1.3, right, G_P_GATES + 0.7)
    box("nwell", left, STACK_VDD[0] - 1.3, right, Y_STACK_P + TALLEST_STACK_P + 0.5)
    for x in (left + 1.0, right - 1.0):
        box("m3", x - 0.8, STACK_VDD[0] + 0.1, x + 0.8, VDD_RAIL[1] - 0.1)
        for y_range in (STACK_VDD, GATE_VDD, VDD_RAIL):
            for dx in (-0.4, 0.4):
                via(x + dx, sum(y_range) / 2, "m2", "m3")
    for x in (left + 2.8, right - 2.8):
        box("m3", x - 0.6, STACK_VSS[0] + 0.1, x + 0.6, VSS_RAIL[1] - 0.1)
        for y_range in (STACK_VSS, VSS_RAIL):
            via(x, sum(y_range) / 2, "m2", "m3")
    label("m1", "vss", left + 0.5, sum(VSS_RAIL) / 2)
    label("m1", "vdd", left + 3.0, sum(VDD_RAIL) / 2)

    # control buses, and the drive bits with their inverters for the even taps
    buses(left, right)
    for name in ["vctrl", "trim0", "trim1", "trim2"]:
        label("m4", name, left + 0.5, TRACK[name])
    for name in ["drive0", "drive1", "disable0", "disable1"]:
        hwire("m4", left if name.startswith("drive") else -4.0, SLICES * PITCH, GTRACK[name])
    for bit in (0, 1):
        drive_inverter(-4.5 + 1.8 * bit, bit)
        label("m4", "drive%d" % bit, left + 0.5, GTRACK["drive%d" % bit])

layout.write(OUTPUT)
