import os
import pya

# device sizes, as in netlist/ (w, l in um)
STAGE = {
    "mn": ("nmos", 4.05, 0.13, 2),
    "mp": ("pmos", 7.06, 0.13, 2),
    "sn": ("nmos", 3.25, 0.13, 2),
    "sp": ("pmos", 5.7, 0.13, 2),
    "swn": ("nmos", 12.0, 0.13, 4),
    "swp": ("pmos", 24.0, 0.13, 6),
    "pass": ("nmos", 1.68, 0.13, 2),
    "moscap": ("pmos", 2.24, 1.0, 2),
    "mirror": ("pmos", 6.0, 0.13, 2),
    "mirrorcap": ("nmos", 2.24, 1.0, 2),
    "s0": ("nmos", 0.75, 0.13, 1),
    "s1": ("nmos", 1.5, 0.13, 2),
    "s2": ("nmos", 3.0, 0.13, 4),
    "k0": ("pmos", 0.15, 0.13, 1),
    "k1": ("pmos", 0.15, 0.13, 1),
    "k2": ("pmos", 0.15, 0.13, 1),
}
TRIM_CAPS = [(3.22, 3.22), (3.22, 6.45), (6.45, 6.45)]

# tap buffers, one per tap: a small input inverter on the tap, its driver, the shared stage,
# the base second gate, and one boost gate per drive bit (NOR2 "up" gates on the even taps, NAND2
# "down" gates on the odd ones)
INPUT = {
    "up": {"n": ("nmos", 0.85, 0.13, 1), "p": ("pmos", 0.75, 0.13, 1)},
    "down": {"n": ("nmos", 0.45, 0.13, 1), "p": ("pmos", 1.05, 0.13, 1)},
}
DRIVER = {
    "up": {"n": ("nmos", 0.3, 0.13, 1), "p": ("pmos", 1.03, 0.13, 1)},
    "down": {"n": ("nmos", 0.72, 0.13, 1), "p": ("pmos", 0.5, 0.13, 1)},
}
SHARED = {
    "up": {"n": ("nmos", 2.8, 0.13, 2), "p": ("pmos", 1.75, 0.13, 1)},
    "down": {"n": ("nmos", 0.77, 0.13, 1), "p": ("pmos", 4.2, 0.13, 2)},
}
SECOND = {
    "up": {"n": ("nmos", 1.8, 0.13, 1), "p": ("pmos", 14.56, 0.13, 5)},
    "down": {"n": ("nmos", 10.08, 0.13, 4), "p": ("pmos", 2.15, 0.13, 1)},
    "end": {"n": ("nmos", 0.37, 0.13, 1), "p": ("pmos", 3.0, 0.13, 1)},
    "light": {"n": ("nmos", 3.0, 0.13, 1), "p": ("pmos", 0.64, 0.13, 1)},
    "up_t2": {"n": ("nmos", 0.7, 0.13, 1), "p": ("pmos", 5.7, 0.13, 2)},
    "up_t6": {"n": ("nmos", 1.19, 0.13, 1), "p": ("pmos", 9.6, 0.13, 4)},
}
BUFFER_KINDS = ["up", "down", "up", "down", "up", "down", "up", "down", "up"]  # input, driver and shared stage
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

OUTPUT = os.environ.get("LAYOUT_GDS", "build/pulse_core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pulse_core")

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
    inner side with a metal1 bar over its contacts. Unplaced, it only gives its geometry."""

    def __init__(self, spec, x, y, flip=False, tie=False, place=True):
        kind, w, l, ng = spec
        cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        transform = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x, y))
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
        self.even, self.odd = even, odd
        self.bar_y = self.y(-0.47)
        self.strap_y = self.y(height / 2)
        self.gate_y = self.y(height + 0.33)
        if not place:
            return
        top.insert(pya.DCellInstArray(cell.cell_index(), transform))

        # outer bar
        reach = self.stripes if tie else even
        box("m1", reach[0] - 0.08, self.y(-0.6), reach[-1] + 0.08, self.y(-0.34))
        for sx in reach:
            box("m1", sx - 0.08, self.y(-0.6), sx + 0.08, self.y(0.1))

        # odd strap
        if not tie:
            box("m2", odd[0] - 0.2, self.strap_y - 0.2, odd[-1] + 0.2, self.strap_y + 0.2)
            for sx in odd:
                via(sx, self.strap_y, "m1", "m2")

        # gate bar
        half = max(l / 2, 0.15)
        box("poly", self.gates[0] - half, self.y(height + 0.1), self.gates[-1] + half, self.y(height + 0.48))
        for gx in self.gates:
            box("cont", gx - 0.08, self.y(height + 0.25), gx + 0.08, self.y(height + 0.41))
        box("m1", self.gates[0] - 0.2, self.y(height + 0.2), self.gates[-1] + 0.2, self.y(height + 0.46))

    def y(self, local):
        return self.y0 + self.sign * local

    def to_rail(self, rail_edge):
        box("m1", self.stripes[0] - 0.08, self.y(-0.34), self.stripes[-1] + 0.08, rail_edge)

    def bar_to(self, x):
        hwire("m1", self.stripes[0], x, self.bar_y, 0.26)

    def strap_to(self, x, width=0.4):
        hwire("m2", self.odd[0], x, self.strap_y, width)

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


# slice columns, left to right: the tap buffer behind its input inverter, the stage inverter and its
# fast section, the tuning branches, the trim switches with their keepers, and the section's switches
COLUMN_DEVICES = {
    "driver": [spec for sizes in DRIVER.values() for spec in sizes.values()],
    "shared": [spec for sizes in SHARED.values() for spec in sizes.values()],
    "second": [spec for sizes in SECOND.values() for spec in sizes.values()],
    "input": [spec for sizes in INPUT.values() for spec in sizes.values()],
    "inverter": [STAGE["mn"], STAGE["mp"]],
    "section": [STAGE["sn"], STAGE["sp"]],
    "branch": [STAGE["pass"], STAGE["mirror"]],
    "tuning": [STAGE["mirrorcap"], STAGE["moscap"]],
    "trim0": [STAGE["s0"], STAGE["k0"]],
    "trim1": [STAGE["s1"], STAGE["k1"]],
    "trim2": [STAGE["s2"], STAGE["k2"]],
    "switch": [STAGE["swn"], STAGE["swp"]],
}
COLUMN = {name: index for index, name in enumerate(COLUMN_DEVICES)}
COLUMNS = [max(width(spec) for spec in devices) for devices in COLUMN_DEVICES.values()]
# the risers sit in the gaps: drive, mid, then edge and sense, the section's source nodes, the tap,
# cnode and mirror_node, one bottom plate after each trim column, and the source nodes again
GAPS = [1.0, 1.0, 2.0, 1.0, 1.0, 1.0, 2.0, 1.0, 1.0, 1.0, 1.6, 1.0]
column_x = [sum(COLUMNS[:i]) + sum(GAPS[:i]) for i in range(len(COLUMNS))]
PITCH = round(column_x[-1] + COLUMNS[-1] + GAPS[-1] + 0.05, 1)
# mirror_bias shares the slices' rows
ROW_DEVICES = [spec for devices in COLUMN_DEVICES.values() for spec in devices] + list(BIAS.values())
TALLEST_N = max(finger(spec) for spec in ROW_DEVICES if spec[0] == "nmos")
TALLEST_P = max(finger(spec) for spec in ROW_DEVICES if spec[0] == "pmos")


def gap(column, track):
    index = COLUMN[column]
    return column_x[index] + COLUMNS[index] + (0.45 if track == 0 else GAPS[index] - 0.45)


Y_N = 0.0
VSS_RAIL = (-2.0, -0.9)
N_GATES = Y_N + TALLEST_N
TRACK = {name: N_GATES + 1.0 + 0.7 * i for i, name in
         enumerate(["tap", "sense", "link", "vctrl", "vmirror", "trim0", "trim1", "trim2", "trim3", "trim3b"])}
P_GATES = TRACK["trim3b"] + 1.025
Y_P = P_GATES + TALLEST_P
VDD_RAIL = (Y_P + 0.9, Y_P + 2.3)
# one metal4 step level per bottom plate between the supply rail and the plates
STEP_Y = [VDD_RAIL[1] + 0.5 + 0.6 * bit for bit in range(3)]
Y_CAP = STEP_Y[-1] + 0.5
TAP_X = gap("section", 0)
TAP_WIDTH = 0.2

# the top plates hang from one strap at the foot of the plates, fed at the tap riser; the kit's
# cell draws its top metal over the plate's vias only, so the strap is fitted to that metal
TRIM_CELLS = [pcell("cmim", w="%gu" % w, l="%gu" % l) for w, l in TRIM_CAPS]
PLATES = [extent(cell, "tm1").bbox().to_dtype(layout.dbu) for cell in TRIM_CELLS]
STRAP = (Y_CAP + 0.6 + max(plate.bottom for plate in PLATES), Y_CAP + 0.6 + max(plate.bottom for plate in PLATES) + 1.64)
LAND_Y = sum(STRAP) / 2
footprints = [w + 1.2 for w, l in TRIM_CAPS]
CAP_X = [TAP_X + 0.61]
for bit in (1, 2):
    CAP_X.append(CAP_X[bit - 1] + footprints[bit - 1] + 0.64)

# a bottom plate contact stays over its own riser where the plate covers it, or steps on metal4
RISERS = [gap("trim%d" % bit, 0) for bit in range(3)]
CONTACT_X = [min(max(riser, x + 0.45), x + footprint - 0.45) for riser, x, footprint in zip(RISERS, CAP_X, footprints)]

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
EDGE_X = gap("second", 0)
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
def lower(spec, x, tie=False, place=True):
    return Mos(spec, x, N_GATES - finger(spec), tie=tie, place=place)


def upper(spec, x, tie=False, place=True):
    return Mos(spec, x, P_GATES + finger(spec), flip=True, tie=tie, place=place)


def inverter(sizes, x):
    n = lower(sizes["n"], x)
    p = upper(sizes["p"], x)
    n.to_rail(VSS_RAIL[1])
    p.to_rail(VDD_RAIL[0])
    vwire("m1", n.gates[0], n.gate_y, p.gate_y, 0.26)
    return n, p


def output_riser(n, p, x):
    n.strap_to(x)
    p.strap_to(x)
    via(x, n.strap_y, "m2", "m3")
    via(x, p.strap_y, "m2", "m3")
    vwire("m3", x, n.strap_y, p.strap_y)


def stage_slice(x0, tap, kind="stage"):
    """One delay stage with the tap buffer on its input. The replica keeps the stage's inverter
    alone, so the last tap sees the load of every other tap, and the dummy draws the wiring of a
    stage output without devices ahead of the row, so that t0 carries what every other tap does.
    Returns the boost outputs."""
    X = {name: x0 + column_x[index] for name, index in COLUMN.items()}
    G = lambda column, track: x0 + gap(column, track)
    place = kind != "dummy"
    outputs = tap_buffer(x0, tap) if place else {}

    # inverter
    mn = lower(STAGE["mn"], X["inverter"], place=place)
    mp = upper(STAGE["mp"], X["inverter"], place=place)
    mn.to_rail(VSS_RAIL[1])
    mp.to_rail(VDD_RAIL[0])
    vwire("m1", mn.gates[0], mn.gate_y, mp.gate_y, 0.26)
    if place:
        via(mn.gates[0], TRACK["tap"], "m1", "m5")
    fast_section(x0, mn, mp, place)
    if kind == "replica":
        riser = x0 + TAP_X
        for device in (mn, mp):
            device.strap_to(riser, TAP_WIDTH)
            via(riser, device.strap_y, "m2", "m3")
        vwire("m3", riser, mn.strap_y, mp.strap_y, TAP_WIDTH)
        return outputs

    # devices on the stage output
    passgate = lower(STAGE["pass"], X["branch"], place=place)
    mirror = upper(STAGE["mirror"], X["branch"], place=place)
    keepers = [upper(STAGE["k%d" % bit], X["trim%d" % bit], place=place) for bit in range(3)]
    tap_route(x0, [mn, mp, passgate, mirror], mirror.strap_y, keepers, place)

    # rising-edge branch
    moscap = upper(STAGE["moscap"], X["tuning"], tie=True, place=place)
    moscap.to_rail(VDD_RAIL[0])
    cnode_x = G("branch", 0)
    passgate.bar_to(cnode_x)
    moscap.gate_to(cnode_x)
    via(cnode_x, passgate.bar_y, "m1", "m3")
    via(cnode_x, moscap.gate_y, "m1", "m3")
    vwire("m3", cnode_x, passgate.bar_y, moscap.gate_y)
    vwire("m1", passgate.gates[0], passgate.gate_y, TRACK["vctrl"], 0.26)
    via(passgate.gates[0], TRACK["vctrl"], "m1", "m4")

    # falling-edge branch
    mirrorcap = lower(STAGE["mirrorcap"], X["tuning"], tie=True, place=place)
    mirrorcap.to_rail(VSS_RAIL[1])
    node_x = G("branch", 1)
    mirror.bar_to(node_x)
    mirrorcap.gate_to(node_x)
    via(node_x, mirror.bar_y, "m1", "m3")
    via(node_x, mirrorcap.gate_y, "m1", "m3")
    vwire("m3", node_x, mirror.bar_y, mirrorcap.gate_y)
    vwire("m1", mirror.gates[0], mirror.gate_y, TRACK["vmirror"], 0.26)
    via(mirror.gates[0], TRACK["vmirror"], "m1", "m4")

    # trim switches and their capacitors
    for bit in range(3):
        switch = lower(STAGE["s%d" % bit], X["trim%d" % bit], place=place)
        keeper = keepers[bit]
        switch.to_rail(VSS_RAIL[1])
        vwire("m1", switch.gates[0], switch.gate_y, keeper.gate_y, 0.26)
        via(switch.gates[0], TRACK["trim%d" % bit], "m1", "m4")
        riser = G("trim%d" % bit, 0)
        switch.strap_to(riser)
        keeper.strap_to(riser)
        via(riser, switch.strap_y, "m2", "m3")
        via(riser, keeper.strap_y, "m2", "m3")
        contact_x = x0 + CONTACT_X[bit]
        if abs(CONTACT_X[bit] - RISERS[bit]) < 0.01:
            vwire("m3", riser, switch.strap_y, Y_CAP + 0.3)
            via(riser, Y_CAP + 0.3, "m3", "m5")
        else:
            vwire("m3", riser, switch.strap_y, STEP_Y[bit])
            via(riser, STEP_Y[bit], "m3", "m4")
            hwire("m4", riser, contact_x, STEP_Y[bit])
            vwire("m4", contact_x, STEP_Y[bit], Y_CAP + 0.3)
            via(contact_x, Y_CAP + 0.3, "m4", "m5")
        if not place:
            continue
        top.insert(pya.DCellInstArray(TRIM_CELLS[bit].cell_index(), pya.DTrans(pya.DVector(snap(x0 + CAP_X[bit] + 0.6), snap(Y_CAP + 0.6)))))
    return outputs


def fast_section(x0, mn, mp, place):
    """The section beside the stage inverter, its gate bars joined to the inverter's and its drains
    to the inverter's drain straps, which pass over it to the tap riser. Its switches take the row
    ends, past every line of the tap, and their source nodes run there on metal4; the switches'
    gates take trim3 (NMOS) and trim3b (PMOS) from their tracks."""
    X = {name: x0 + column_x[index] for name, index in COLUMN.items()}
    source_x = x0 + gap("inverter", 0)
    switch_x = X["switch"] - 0.5
    for inverter, row, rail_edge, track in ((mn, lower, VSS_RAIL[1], "trim3"), (mp, upper, VDD_RAIL[0], "trim3b")):
        kind = "n" if inverter is mn else "p"
        section = row(STAGE["s" + kind], X["section"], place=place)
        switch = row(STAGE["sw" + kind], X["switch"], place=place)
        section.gate_to(x0 + STAGE_GATE_X)
        switch.to_rail(rail_edge)

        # drains onto the inverter's strap
        for sx in section.odd:
            vwire("m2", sx, section.strap_y, inverter.strap_y, 0.4)

        # source node
        section.bar_to(source_x)
        via(source_x, section.bar_y, "m1", "m4")
        hwire("m4", source_x, switch_x, section.bar_y)
        vwire("m4", switch_x, section.bar_y, switch.strap_y)
        via(switch_x, switch.strap_y, "m2", "m4")
        switch.strap_to(switch_x)

        # switch gate
        vwire("m1", switch.gates[0], switch.gate_y, TRACK[track], 0.26)
        via(switch.gates[0], TRACK[track], "m1", "m4")


def tap_route(x0, drains, keeper_y, keepers, place):
    """The stage output: one riser from the NMOS drains past the PMOS drains to the top plates,
    the keepers' sources, and a narrow metal5 run to the next slice's input inverter and stage."""
    riser = x0 + TAP_X
    landed = []
    for device in sorted(drains, key=lambda device: device.strap_y):
        device.strap_to(riser, TAP_WIDTH)
        # straps closer than a via pitch share the via below them
        if landed and device.strap_y - landed[-1] < 0.61:
            vwire("m2", riser, landed[-1], device.strap_y, 0.4)
        else:
            via(riser, device.strap_y, "m2", "m3")
            landed.append(device.strap_y)
    vwire("m3", riser, min(device.strap_y for device in drains), LAND_Y, TAP_WIDTH)

    # keeper sources
    hwire("m2", riser, keepers[-1].stripes[0], keeper_y, TAP_WIDTH)
    for keeper in keepers:
        if place:
            via(keeper.stripes[0], keeper.bar_y, "m1", "m2")
        vwire("m2", keeper.stripes[0], keeper.bar_y, keeper_y, TAP_WIDTH)

    # next stage and its buffer's input
    via(riser, TRACK["tap"], "m3", "m5")
    hwire("m5", riser, riser - TAP_X + PITCH + STAGE_GATE_X, TRACK["tap"], TAP_WIDTH)

    # top plates
    plates = [(x0 + CAP_X[bit] + 0.6 + PLATES[bit].left, x0 + CAP_X[bit] + 0.6 + PLATES[bit].right) for bit in range(3)]
    # without the plates the strap pieces end at their edges, as the gaps would be too narrow
    overlap = 0.5 if place else 0.0
    box("tm1", riser - 0.82, STRAP[0], plates[0][0] + overlap, STRAP[1])
    for bit in (0, 1):
        box("tm1", plates[bit][1] - overlap, STRAP[0], plates[bit + 1][0] + overlap, STRAP[1])
    box("topvia1", riser - 0.21, LAND_Y - 0.21, riser + 0.21, LAND_Y + 0.21)
    box("m5", riser - 0.31, LAND_Y - 0.31, riser + 0.31, LAND_Y + 0.31)
    via(riser, LAND_Y, "m3", "m5")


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
    X = {name: x0 + column_x[index] for name, index in COLUMN.items()}
    G = lambda column, track: x0 + gap(column, track)
    kind = BUFFER_KINDS[tap]

    # input inverter on the tap, its gate bars joined to the stage's so that one riser serves both
    input_n = lower(INPUT[kind]["n"], X["input"])
    input_p = upper(INPUT[kind]["p"], X["input"])
    input_n.to_rail(VSS_RAIL[1])
    input_p.to_rail(VDD_RAIL[0])
    input_n.gate_to(x0 + STAGE_GATE_X)
    input_p.gate_to(x0 + STAGE_GATE_X)
    sense_x = G("second", 1)
    output_riser(input_n, input_p, sense_x)

    # driver
    driver_n, driver_p = inverter(DRIVER[kind], X["driver"])
    via(sense_x, TRACK["sense"], "m2", "m3")
    via(driver_n.gates[0], TRACK["sense"], "m1", "m2")
    hwire("m2", driver_n.gates[0], sense_x, TRACK["sense"])
    drive_x = G("driver", 0)
    output_riser(driver_n, driver_p, drive_x)

    # shared stage
    shared_n, shared_p = inverter(SHARED[kind], X["shared"])
    via(drive_x, TRACK["link"], "m2", "m3")
    via(shared_n.gates[0], TRACK["link"], "m1", "m2")
    hwire("m2", drive_x, shared_n.gates[0], TRACK["link"])
    mid_x = G("shared", 0)
    shared_n.strap_to(mid_x)
    shared_p.strap_to(mid_x)
    via(mid_x, shared_n.strap_y, "m2", "m3")
    via(mid_x, shared_p.strap_y, "m2", "m3")
    vwire("m3", mid_x, GTRACK["mid"], shared_p.strap_y)

    # base second gate
    second_n, second_p = inverter(SECOND[SECOND_KINDS[tap]], X["second"])
    via(mid_x, TRACK["link"], "m2", "m3")
    via(second_n.gates[0], TRACK["link"], "m1", "m2")
    hwire("m2", mid_x, second_n.gates[0], TRACK["link"])
    edge_x = G("second", 0)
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
    for name in ["vctrl", "vmirror", "trim0", "trim1", "trim2", "trim3"]:
        hwire("m4", x1, x2, TRACK[name])


def section_inverter(x):
    """trim3b for the sections' PMOS switches, in the dummy slice's buffer columns. Returns the
    output riser, where the trim3b track starts."""
    n = lower(DRIVE_INVERTER["n"], x)
    p = upper(DRIVE_INVERTER["p"], x)
    n.to_rail(VSS_RAIL[1])
    p.to_rail(VDD_RAIL[0])
    vwire("m1", n.gates[0], n.gate_y, p.gate_y, 0.26)
    via(n.gates[0], TRACK["trim3"], "m1", "m4")
    out_x = n.right + 0.45
    n.strap_to(out_x)
    p.strap_to(out_x)
    via(out_x, n.strap_y, "m2", "m3")
    via(out_x, p.strap_y, "m2", "m3")
    vwire("m3", out_x, n.strap_y, p.strap_y)
    via(out_x, TRACK["trim3b"], "m3", "m4")
    return out_x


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

STAGE_GATE_X = lower(STAGE["mn"], column_x[COLUMN["inverter"]], place=False).gates[0]

# delay line: the dummy slice ahead of t0, one slice per stage, the input replica last
stage_slice(-PITCH, None, "dummy")
label("m3", "t0", TAP_X - PITCH, TRACK["tap"])
boost_outputs = []
for k in range(SLICES):
    boost_outputs.append(stage_slice(k * PITCH, k, "replica" if k + 1 == SLICES else "stage"))
    if k + 1 < SLICES:
        label("m3", "t%d" % (k + 1), k * PITCH + TAP_X, TRACK["tap"], port=False)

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

# mirror_bias's resistors reach back over the replica slice, and its ground riser must clear the
# replica's section switches
right = mirror_bias(SLICES * PITCH + 6.5) + 3.0
left = -PITCH + column_x[COLUMN["input"]] - 2.0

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
for name in ["vctrl", "trim0", "trim1", "trim2", "trim3"]:
    label("m4", name, left + 0.5, TRACK[name])
hwire("m4", section_inverter(-PITCH + column_x[COLUMN["input"]]), right, TRACK["trim3b"])
for name in ["drive0", "drive1", "disable0", "disable1"]:
    hwire("m4", left if name.startswith("drive") else -4.0, SLICES * PITCH, GTRACK[name])
for bit in (0, 1):
    drive_inverter(-4.5 + 1.8 * bit, bit)
    label("m4", "drive%d" % bit, left + 0.5, GTRACK["drive%d" % bit])

layout.write(OUTPUT)
