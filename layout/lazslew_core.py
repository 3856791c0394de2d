# ------------------------------------------------------------------------------
# lazslew_core.py : drawn core of the lazslew buffer
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Canvas  # noqa: E402
from schematic import in_um, read_devices  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

SCHEMATIC = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                          "..", "circuits", "lazslew_core.spice"))
TOP_CIRCUIT = "lazslew_core"

# PCell of each model
KINDS = {
    "sg13_hv_pmos": "pmosHV",
    "sg13_hv_nmos": "nmosHV",
    "rppd":         "rppd",
    "cap_cmim":     "cmim",
}
MOS_KINDS = ("pmosHV", "nmosHV")

# A device of several parts is drawn as that many PCells, for its common centroid.
PARTS = {
    "M1":  2, "M2":  2, "M3":  2, "M4":   2,
    "M7":  2, "M8":  2,
    "M9":  2, "M12": 2, "M9C": 2, "M12C": 2,
    "M10": 2, "M11": 2,
    "R1":  6, "R2":  6, "R3": 12, "R4": 12,
}

# dummies, drawn only, RD as one resistor segment
# name     model             w      l    ng
DUMMIES = {
    "MD":  ("sg13_hv_pmos",  6.4,  0.4,  2),
    "MDN": ("sg13_hv_nmos",  5.5,  1.0,  1),
    "MDL": ("sg13_hv_nmos", 11.0,  2.0,  1),
    "RD":  ("rppd",          2.0, 19.0,  1),
}

SCHEMATIC_DEVICES = read_devices(SCHEMATIC, TOP_CIRCUIT)


def size_of(name):
    """PCell, w and l in um, fingers and parts of a placed device."""
    if name in DUMMIES:
        model, width, length, fingers = DUMMIES[name]
        return KINDS[model], width, length, fingers, PARTS.get(name, 1)

    if name not in SCHEMATIC_DEVICES:
        raise RuntimeError(f"{name} is placed, but there is no X{name} under {TOP_CIRCUIT} in {SCHEMATIC}")
    model, params, deck = SCHEMATIC_DEVICES[name]
    if model not in KINDS:
        raise RuntimeError(f"X{name} in {deck} is a {model}, for which no PCell is known")
    try:
        width, length = in_um(params["w"]), in_um(params["l"])
        fingers = int(params["ng"]) if KINDS[model] in MOS_KINDS else 1
    except KeyError as error:
        raise RuntimeError(f"X{name} in {deck} has no {error.args[0]}=") from None
    except ValueError as error:
        raise RuntimeError(f"size of X{name} in {deck} can't be read: {error}") from None
    return KINDS[model], width, length, fingers, PARTS.get(name, 1)


# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m3.text": (30, 25), "m4.text": (50, 25),
}

VIA_SIZE             = 0.19    # V1.a to V4.a
CONT_SIZE            = 0.16    # Cnt.a
TOPVIA1_SIZE         = 0.42    # TV1.a
ACTIV_CONT_ENCLOSURE = 0.07    # Cnt.c
MIM_M5_ENCLOSURE     = 0.60    # MIM.c
NTAP_WIDTH           = 1.00    # NBL.a
M3_MIN_AREA_TRACK    = 0.50    # M3.d, 0.144 um2

WIRE   = 0.30    # signal width on Metal1 to Metal4
POWER  = 1.00    # width of the vdd and vss trunks
GAP    = 1.60    # Activ to Activ between devices in a row

canvas = Canvas("lazslew_core", LAYERS, VIA_SIZE, WIRE)
layout, top, drawn = canvas.layout, canvas.top, canvas.drawn
layer, box, square, cut = canvas.layer, canvas.box, canvas.square, canvas.cut
vwire, hwire, pcell = canvas.vwire, canvas.hwire, canvas.pcell


def stack(x, y, low, high, net):
    """Vias and landing pads from metal low to metal high at one point."""
    for level in range(low, high):
        cut(f"via{level}", x, y, net)
        square(f"m{level + 1}", x, y, WIRE + 0.08, net)
    square(f"m{low}", x, y, WIRE + 0.08, net)


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def um(value):
    return f"{value:.4g}u"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Mos:
    """A MOS part: sources up to a bar above, drains and gate to bars below."""

    def __init__(self, name, x, y, up, down, gate):
        kind, width, length, fingers, parts = size_of(name)
        if fingers % parts:
            raise RuntimeError(f"{name} has {fingers} fingers, which can't be drawn as {parts} parts")
        cell = pcell(kind, w=um(width / parts), l=um(length), ng=fingers // parts)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        self.name, self.x = name, x
        self.up, self.down, self.gate = up, down, gate
        strips = [b.moved(x, y) for b in shapes_of(cell, "m1") if b.height() > 0.2]
        fingers_drawn = [b.moved(x, y) for b in shapes_of(cell, "poly")]
        self.height = strips[0].height()
        self.right = strips[-1].right + ACTIV_CONT_ENCLOSURE
        top_y, low = y + self.height, y
        sources, drains = strips[0::2], strips[1::2]

        # source bar
        for strip in sources:
            box("m1", strip.left, top_y, strip.right, top_y + 0.25, up)
        left = x - 0.65 if gate == "dummy" else strips[0].left - 0.1
        self.source_bar = box("m1", left, top_y + 0.25, strips[-1].right + 0.1, top_y + 0.55, up)

        # drain bar
        for strip in drains:
            box("m1", strip.left, low - 0.25, strip.right, low, down)
        left = x - 0.65 if gate == "dummy" else drains[0].left - 0.1
        self.drain_bar = box("m1", left, low - 0.55, drains[-1].right + 0.1, low - 0.25, down)
        self.drain_x = drains[-1].center().x

        # gate bar
        for finger in fingers_drawn:
            box("poly", finger.left, low - 1.25, finger.right, finger.bottom)
        poly = box("poly", x - 0.55, low - 1.25, fingers_drawn[-1].right, low - 0.85)
        contact = poly.left + 0.12
        while contact + CONT_SIZE <= poly.right - 0.12:
            box("cont", contact, low - 1.13, contact + CONT_SIZE, low - 0.97)
            contact += 0.36
        gate_net = down if gate in ("diode", "dummy") else gate
        right = max(poly.right, self.drain_x + 0.15) if gate == "diode" else poly.right
        self.gate_bar = box("m1", x - 0.55, low - 1.2, right, low - 0.9, gate_net)
        self.gate_x = x - 0.35

        if gate == "diode":
            box("m1", self.drain_x - 0.15, low - 1.2, self.drain_x + 0.15, low - 0.25, down)
        if gate == "dummy":
            box("m1", x - 0.65, low - 1.2, x - 0.35, top_y + 0.55, up)

    def terminals(self):
        """(net, x, y) of every bar that drops to the channel below."""
        found = []
        if self.gate != "dummy":
            found.append((self.down, self.drain_x, self.drain_bar.center().y))
        if self.gate not in ("diode", "dummy"):
            found.append((self.gate, self.gate_x, self.gate_bar.center().y))
        return found


def row(y, x, parts):
    """Parts left to right from x, GAP apart, Activ bottoms on y."""
    placed = []
    for name, up, down, gate in parts:
        part = Mos(name, x, y, up, down, gate)
        placed.append(part)
        x = part.right + GAP
    return placed


def tie_strip(kind, x0, x1, y, parts, net):
    """Substrate or well tie along a row, joined to the source bars of its own net."""
    height = NTAP_WIDTH if kind == "ntap1" else 0.6
    cell = pcell(kind, w=um(x1 - x0), l=um(height))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y)))
    metal = box("m1", x0 + 0.08, y + 0.18, x1 - 0.08, y + height - 0.18, net)
    for part in parts:
        if part.up == net:
            bar = part.source_bar
            box("m1", bar.left, bar.top, bar.right, metal.bottom + 0.01, net)
    return metal


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Activ bottom of each row; channels of tracks lie between them
BASE = {"R1": 82.8, "R2": 67.45, "R3": 55.2, "R4": 44.15, "R5": 32.8, "R6": 0.0, "R7": 57.6}

# PMOS shunts, folds, output mirror and power-down pulls, nwell on vdd
pmos = row(BASE["R1"], -12.6, [
    ("MI1",  "vdd", "pdb",  "pd"),
    ("M43",  "vdd", "gp",   "pdb"),
]) + row(BASE["R1"], -7.0, [
    ("M27",  "vdd", "vr",   "diode"),
    ("M28",  "vr",  "vcl",  "diode"),
    ("M25",  "vss", "gp",   "vcl"),
    ("M17",  "vdd", "fp",   "diode"),
    ("M19",  "vdd", "gp",   "fp"),
    ("M5",   "vdd", "s",    "gp"),
    ("M7",   "vdd", "d",    "diode"),
    ("M8",   "vdd", "out",  "d"),
    ("M8",   "vdd", "out",  "d"),
    ("M7",   "vdd", "d",    "diode"),
    ("M6",   "vdd", "s",    "gm"),
    ("M20",  "vdd", "gm",   "fm"),
    ("M18",  "vdd", "fm",   "diode"),
    ("M26",  "vss", "gm",   "vcl"),
    ("M35",  "vdd", "pr",   "diode"),
    ("M36",  "vdd", "ncas", "pr"),
    ("M44",  "vdd", "gm",   "pdb"),
    ("M45",  "vdd", "vcl",  "pdb"),
    ("M37",  "vdd", "d",    "pdb"),
])

# input pair and followers, nwell on s
pair = row(BASE["R2"], 20.5, [
    ("MD",   "s",   "s",    "dummy"),
    ("M3",   "s",   "xp",   "inp"),
    ("M4",   "s",   "xm",   "inm"),
    ("M1",   "s",   "a",    "inp"),
    ("M2",   "s",   "b",    "inm"),
    ("M2",   "s",   "b",    "inm"),
    ("M1",   "s",   "a",    "inp"),
    ("M4",   "s",   "xm",   "inm"),
    ("M3",   "s",   "xp",   "inp"),
    ("MD",   "s",   "s",    "dummy"),
])

# output mirrors, M9 and M12 in a common centroid
mirror = row(BASE["R3"], 31.22, [
    ("MDN",  "vss", "vss",  "dummy"),
    ("M9",   "vss", "n9",   "b"),
    ("M12",  "vss", "n12",  "a"),
    ("M12",  "vss", "n12",  "a"),
    ("M9",   "vss", "n9",   "b"),
    ("MDN",  "vss", "vss",  "dummy"),
])

# cascodes
cascode = row(BASE["R4"], 22.92, [
    ("MDN",  "vss", "vss",  "dummy"),
    ("M12C", "n12", "out",  "ncas"),
    ("M9C",  "n9",  "d",    "ncas"),
    ("M9C",  "n9",  "d",    "ncas"),
    ("M12C", "n12", "out",  "ncas"),
    ("MDN",  "vss", "vss",  "dummy"),
])

# power-down inverter, folds, sinks and cascode level
folds = row(BASE["R5"], -12.7, [
    ("M57",  "vss", "yb",   "nbias"),
    ("M59",  "vss", "xp",   "nbias"),
    ("M66",  "gtail", "gp", "diode"),
]) + row(BASE["R5"], 3.2, [
    ("MI2",  "vss", "pdb",  "pd"),
]) + row(BASE["R5"], 6.0, [
    ("M13",  "vss", "xp",   "yp"),
    ("M15",  "vss", "fp",   "yp"),
    ("M23",  "vss", "lp",   "ym"),
    ("M39",  "lp",  "gp",   "nbias"),
    ("M21",  "vss", "gp",   "nbias"),
    ("M29",  "vss", "vcl",  "nbias"),
    ("M31",  "vss", "ncas", "diode"),
    ("M34",  "vss", "pr",   "nbias"),
    ("M41",  "vss", "q1",   "nbias"),
    ("M32",  "q1",  "pr",   "b"),
    ("M33",  "q2",  "pr",   "a"),
    ("M42",  "vss", "q2",   "nbias"),
    ("M22",  "vss", "gm",   "nbias"),
    ("M40",  "lm",  "gm",   "nbias"),
    ("M24",  "vss", "lm",   "yp"),
    ("M16",  "vss", "fm",   "ym"),
    ("M14",  "vss", "xm",   "ym"),
    ("M61",  "vss", "xm",   "nbias"),
    ("M67",  "gtail", "gm", "diode"),
    ("M68",  "vss", "gtail", "nbias"),
])

# sources of the X level shift and their gate line, nwell on vdd, left of the input stage
shift = row(BASE["R7"], -11.5, [
    ("M62",  "vdd", "yb",   "pdb"),
    ("M56",  "vdd", "yb",   "diode"),
    ("M58",  "vdd", "yp",   "yb"),
    ("M60",  "vdd", "ym",   "yb"),
])

# load pair
load = row(BASE["R6"], 0.4, [
    ("MDL",  "vss", "vss",  "dummy"),
    ("M10",  "vss", "a",    "c"),
    ("M11",  "vss", "b",    "c"),
    ("M11",  "vss", "b",    "c"),
    ("M10",  "vss", "a",    "c"),
    ("MDL",  "vss", "vss",  "dummy"),
])

ROWS = {"R1": pmos, "R2": pair, "R3": mirror, "R4": cascode, "R5": folds, "R6": load, "R7": shift}

# ------------------------------------------------------------------------------
# Resistors and capacitors
# ------------------------------------------------------------------------------

# R1 and R2 in ABBA order about one centroid, a dummy at each end
SEGMENT_X    = 40.0
SEGMENT_STEP = 3.0
SEGMENTS     = ["RD", "R1", "R2", "R2", "R1", "R1", "R2", "R2", "R1", "R1", "R2", "R2", "R1", "RD"]

segment_cells = {}
for name in dict.fromkeys(SEGMENTS):
    kind, width, length, _, parts = size_of(name)
    segment_cells[name] = (pcell(kind, w=um(width), l=um(length / parts), b=0), width)

pads = []
for index, role in enumerate(SEGMENTS):
    segment_cell, width = segment_cells[role]
    x = SEGMENT_X + index * SEGMENT_STEP
    top.insert(db.DCellInstArray(segment_cell.cell_index(), db.DTrans(x, BASE["R6"])))
    bottom_pad, top_pad = [b.moved(x, BASE["R6"]) for b in shapes_of(segment_cell, "m1")]
    pads.append((role, x + width / 2, bottom_pad.center().y, top_pad.center().y))
    if role in DUMMIES:
        side = x - 0.6 if index == 0 else x + width + 0.3
        box("m1", side, bottom_pad.bottom, side + 0.3, top_pad.top, "vss")
        for pad in (bottom_pad, top_pad):
            box("m1", min(pad.left, side), pad.bottom, max(pad.right, side + 0.3), pad.top, "vss")

# R1 on Metal2 with raised legs, R2 on Metal3 at pad level, so the chains cross
# without a via between them.
def chain(first, second, end, net):
    _, x0, bottom0, top0 = pads[first]
    _, x1, bottom1, top1 = pads[second]
    y = top0 if end == "top" else bottom0
    if net.startswith("r1"):
        offset = 1.0 if end == "top" else -1.0
        for x in (x0, x1):
            cut("via1", x, y, net)
            vwire("m2", x, y, y + offset, net)
        hwire("m2", y + offset, x0, x1, net)
    else:
        for x in (x0, x1):
            stack(x, y, 1, 3, net)
        hwire("m3", y, x0, x1, net)

for first, second, end in [(1, 4, "top"), (4, 5, "bottom"), (5, 8, "top"), (8, 9, "bottom"), (9, 12, "top")]:
    chain(first, second, end, f"r1_{first}")
for first, second, end in [(2, 3, "top"), (3, 6, "bottom"), (6, 7, "top"), (7, 10, "bottom"), (10, 11, "top")]:
    chain(first, second, end, f"r2_{first}")

# R3 and R4 as serpentines of 0.5u segments below the load row, each beside the
# X trunk of its side. Neither sets a ratio, so they carry no dummies.
SHIFT_STEP = 1.5
SHIFT_TOP  = -7.6

# name  first x  net at the first segment  net at the last
SHIFT_RESISTORS = [
    ("R3", -9.0,  "yp", "xp"),
    ("R4", 79.5,  "xm", "ym"),
]

shift_ends = []
for name, x0, first, last in SHIFT_RESISTORS:
    kind, width, length, _, parts = size_of(name)
    cell = pcell(kind, w=um(width), l=um(length / parts), b=0)
    y = SHIFT_TOP - length / parts
    segment_pads = []
    for index in range(parts):
        x = x0 + index * SHIFT_STEP
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        segment_pads.append([b.moved(x, y) for b in shapes_of(cell, "m1")])

    # bottom straps first, so both ends come out on top
    for index in range(parts - 1):
        end = index % 2 == 1
        here, there = segment_pads[index][end], segment_pads[index + 1][end]
        box("m1", here.left, here.bottom, there.right, there.top, f"{name.lower()}_{index}")
    if parts % 2:
        raise RuntimeError(f"{name} needs an even count of segments to end on top")
    shift_ends += [(first, segment_pads[0][1]), (last, segment_pads[-1][1])]

# Cc on vss, the G caps on vdd. Tabs bring each bottom plate out on Metal5 and
# each top plate out on TopMetal1, down to a Metal4 pad under its trunk.
CAP_TOP = -5.1
STRAP_Y = CAP_TOP - size_of("CC")[2] - 3.7
VDD_X   = 66.5

# name  mim x   top   top tab  bottom  bottom tab
CAPS = [
    ("CC",  23.6, "out", 47.5,    "vss",  34.0),
    ("C5",  14.6, "gp",  18.5,    "vdd",  None),
    ("C6",  70.6, "gm",  72.0,    "vdd",  None),
]

cap_ends = []
for name, x, plate, plate_x, bottom, bottom_x in CAPS:
    _, width, length, _, _ = size_of(name)
    cell = pcell("cmim", w=um(width), l=um(length))
    y = CAP_TOP - MIM_M5_ENCLOSURE - length
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    metal_top = y + length + MIM_M5_ENCLOSURE

    box("tm1", plate_x - 1.0, y + length - 1.4, plate_x + 1.0, metal_top + 3.1, plate)
    box("m5", plate_x - 0.6, metal_top + 1.0, plate_x + 0.6, metal_top + 3.0, plate)
    square("topvia1", plate_x, metal_top + 2.4, TOPVIA1_SIZE, plate)
    cut("via4", plate_x, metal_top + 1.4, plate)
    square("m4", plate_x, metal_top + 1.4, 0.5, plate)
    cap_ends.append((plate, plate_x, metal_top + 1.4))

    if bottom_x is not None:
        box("m5", bottom_x - 0.5, metal_top - 0.1, bottom_x + 0.5, metal_top + 0.6, bottom)
        cut("via4", bottom_x, metal_top + 0.25, bottom)
        square("m4", bottom_x, metal_top + 0.25, 0.5, bottom)
        cap_ends.append((bottom, bottom_x, metal_top + 0.25))
    else:
        box("m5", x + 0.5, STRAP_Y, x + 1.5, y, bottom)

# G cap bottoms joined under Cc
box("m5", 15.1, STRAP_Y - 0.5, 72.1, STRAP_Y + 0.5, "vdd")
cut("via4", VDD_X, STRAP_Y, "vdd")
square("m4", VDD_X, STRAP_Y, 0.5, "vdd")
cap_ends.append(("vdd", VDD_X, STRAP_Y))

# Hold capacitor right of the input array. The top plate comes down onto the
# s track of C1 at HOLD_TAB, and a Metal5 strap takes the bottom plate across
# the right trunks to the vdd trunk.
HOLD_X   = 76.0
HOLD_TOP = 73.5
HOLD_TAB = HOLD_X + 1.5

_, width, length, _, _ = size_of("CS")
hold = pcell("cmim", w=um(width), l=um(length))
y = HOLD_TOP - MIM_M5_ENCLOSURE - length
top.insert(db.DCellInstArray(hold.cell_index(), db.DTrans(HOLD_X, y)))
box("tm1", HOLD_TAB - 1.0, y + length - 1.4, HOLD_TAB + 1.0, HOLD_TOP + 3.1, "s")
box("m5", HOLD_TAB - 0.6, HOLD_TOP + 1.0, HOLD_TAB + 0.6, HOLD_TOP + 3.0, "s")
square("topvia1", HOLD_TAB, HOLD_TOP + 2.4, TOPVIA1_SIZE, "s")
cut("via4", HOLD_TAB, HOLD_TOP + 1.4, "s")
square("m4", HOLD_TAB, HOLD_TOP + 1.4, 0.5, "s")

hold_strap = y + length / 2
box("m5", VDD_X - 0.5, hold_strap - 0.5, HOLD_X, hold_strap + 0.5, "vdd")
cut("via4", VDD_X, hold_strap, "vdd")

# Lead capacitors beside the X and G trunks, where both run, and the bypass
# capacitors of R3 and R4 over their segments. The bottom plate reaches one
# trunk on Metal5, and a TopMetal1 arm above the plate takes the top plate to
# the other.
YM_EAST = 78.5    # second ym trunk, from its C5 track down to R4 and C10

# name  mim x   mim y   top   top trunk  bottom  bottom trunk
LEADS = [
    ("C7",  11.5,  45.0,  "gp",  18.5,      "xp",   8.2),
    ("C8",  76.0,  45.0,  "gm",  72.0,      "xm",   74.0),
    ("C9",  -4.0, -30.0,  "yp",  9.6,       "xp",   8.2),
    ("C10", 84.0, -30.0,  "ym",  YM_EAST,   "xm",   74.0),
]

for name, x, LEAD_Y, plate, plate_x, bottom, bottom_x in LEADS:
    _, width, length, _, _ = size_of(name)
    cell = pcell("cmim", w=um(width), l=um(length))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, LEAD_Y)))
    metal_top = LEAD_Y + length + MIM_M5_ENCLOSURE
    middle = x + width / 2

    box("tm1", middle - 1.0, LEAD_Y + length - 1.4, middle + 1.0, metal_top + 3.1, plate)
    box("tm1", min(middle, plate_x) - 1.0, metal_top + 1.0, max(middle, plate_x) + 1.0, metal_top + 3.1, plate)
    box("m5", plate_x - 0.6, metal_top + 1.0, plate_x + 0.6, metal_top + 3.0, plate)
    square("topvia1", plate_x, metal_top + 2.4, TOPVIA1_SIZE, plate)
    cut("via4", plate_x, metal_top + 1.4, plate)
    square("m4", plate_x, metal_top + 1.4, 0.5, plate)
    cap_ends.append((plate, plate_x, metal_top + 1.4))

    edge = x - MIM_M5_ENCLOSURE if bottom_x < x else x + width + MIM_M5_ENCLOSURE
    box("m5", min(edge, bottom_x - 0.5), LEAD_Y + 0.2, max(edge, bottom_x + 0.5), LEAD_Y + 1.2, bottom)
    cut("via4", bottom_x, LEAD_Y + 0.7, bottom)
    square("m4", bottom_x, LEAD_Y + 0.7, 0.5, bottom)
    cap_ends.append((bottom, bottom_x, LEAD_Y + 0.7))

# ------------------------------------------------------------------------------
# Wells and ties
# ------------------------------------------------------------------------------

def extent(parts):
    return min(p.x for p in parts) - 1.2, max(p.right for p in parts) + 1.2

ties = {}
for name, kind, net in [("R1", "ntap1", "vdd"), ("R2", "ntap1", "s"), ("R3", "ptap1", "vss"),
                        ("R4", "ptap1", "vss"), ("R5", "ptap1", "vss"), ("R6", "ptap1", "vss"),
                        ("R7", "ntap1", "vdd")]:
    parts = ROWS[name]
    x0, x1 = extent(parts)
    y = BASE[name] + max(p.height for p in parts) + 0.9
    ties[name] = tie_strip(kind, x0, x1, y, parts, net)

    # one oxide and well shape a row, wide enough for NW.e1 around the tie
    box("tgo", x0 - 0.8, BASE[name] - 1.7, x1 + 0.8, y + 1.8)
    if kind == "ntap1":
        box("nwell", x0 - 0.8, BASE[name] - 1.7, x1 + 0.8, y + 1.8)

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# track heights, one net a track; the row above drops onto them, the row below
# rises onto the lowest ones. To hold down coupling, the neighbours of s, d
# and out in C1 and of a in C6 stop short of them, a and b take the outer
# tracks of C2, and C4 and C6 keep d apart from out and a apart from b.
TRACKS = {
    "C0": {"vr": 90.5, "vss": 91.1, "d": 91.7},
    "C1": {"s": 74.9, "vr": 75.5, "fp": 76.1, "vcl": 76.7, "pr": 77.3, "ncas": 77.9,
           "gp": 78.5, "gm": 79.1, "out": 79.7, "fm": 80.3, "d": 80.9, "pd": 81.5, "pdb": 82.1},
    "C2": {"a": 62.9, "xm": 63.5, "xp": 64.1, "inp": 64.7, "inm": 65.3, "b": 65.9},
    "C3": {"n9": 51.8, "n12": 52.4, "a": 53.0, "b": 53.6},
    "C4": {"lp": 39.0, "q1": 39.6, "q2": 40.2, "lm": 40.8, "d": 41.4, "ncas": 42.0, "out": 42.6,
           "gtail": 43.2},
    "C5": {"xp": 21.3, "fp": 21.9, "lp": 22.5, "gp": 23.1, "nbias": 23.7, "vcl": 24.3, "ncas": 24.9,
           "pr": 25.5, "q1": 26.1, "b": 26.7, "a": 27.3, "q2": 27.9, "gm": 28.5, "lm": 29.1,
           "xm": 29.7, "fm": 30.3, "yp": 30.9, "ym": 31.5,
           "gtail": 18.9, "yb": 19.5, "pd": 20.1, "pdb": 20.7},
    "C6": {"a": -2.3, "b": -3.5, "vss": -4.1, "c": -4.7},
    "C7": {"ym": 54.0, "yp": 54.6, "yb": 55.2, "pdb": 55.8},
    "C8": {"yp": -5.8, "xp": -6.4},
    "C9": {"ym": -5.8, "xm": -6.4},
}
BELOW = {"R1": "C1", "R2": "C2", "R3": "C3", "R4": "C4", "R5": "C5", "R6": "C6", "R7": "C7"}
ABOVE = {"R1": "C0", "R2": "C1", "R3": "C2", "R4": "C3", "R5": "C4", "R6": "C5", "R7": "C7"}
TIED  = {"R1": "vdd", "R2": "s", "R3": "vss", "R4": "vss", "R5": "vss", "R6": "vss", "R7": "vdd"}

# M37 takes its drain up to a d track in C0. Along C1 the d track would run
# beside fm and face gm across empty tracks, about 2.5 fF in all.
RAISED = {"M37": "C0"}

landing = {channel: {net: [] for net in tracks} for channel, tracks in TRACKS.items()}


def drop(channel, net, x, y):
    """Metal2 stub from a Metal1 bar at (x, y) to its track."""
    track = TRACKS[channel][net]
    cut("via1", x, y, net)
    vwire("m2", x, y, track, net)
    cut("via2", x, track, net)
    landing[channel][net].append(x)


for name, parts in ROWS.items():
    for part in parts:
        for net, x, y in part.terminals():
            channel = BELOW[name]
            if net == part.down:
                channel = RAISED.get(part.name, channel)
            drop(channel, net, x, y)
        if part.up != TIED[name]:
            drop(ABOVE[name], part.up, part.x + 0.15, part.source_bar.center().y)

# resistor ends and dummies
for index, net in [(1, "a"), (2, "b"), (11, "c"), (12, "c"), (0, "vss"), (13, "vss")]:
    _, x, bottom, _ = pads[index]
    drop("C6", net, x, bottom)

# ends of R3 and R4
for net, pad in shift_ends:
    drop("C9" if net in ("xm", "ym") else "C8", net, pad.center().x, pad.center().y)

# well tie of the input stage onto s
S_TAPS = [22.0, 34.0, 46.0, 58.0, 69.0]
for x in S_TAPS:
    drop("C1", "s", x, ties["R2"].center().y)

# hold capacitor tab onto s
cut("via3", HOLD_TAB, TRACKS["C1"]["s"], "s")
landing["C1"]["s"].append(HOLD_TAB)

# The shift sources sit in a well of their own, whose tie reaches up to the
# tie of R1 on a Metal4 riser west of both rows.
VDD_RISER = -12.0

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

# Metal4 trunks join the tracks of one net across rows, and reach the tie strips
# and capacitor tabs of their net.
TRUNKS = {
    "pdb": -17.2, "pd":  -16.0,
    "xp":  8.2,  "vr":  11.0, "fp":  14.0, "lp": 15.2, "gp": 18.5, "vcl": 25.0,
    "vss": 34.0, "ncas": 36.0, "a":  40.0, "d":  41.8, "b":  45.0, "q1": 46.2,
    "out": 47.5, "q2":  55.0, "pr":  60.0, "vdd": VDD_X, "fm": 70.0, "lm": 71.0,
    "gm":  72.0, "xm":  74.0, "yb":  -8.6, "yp":   9.6, "ym":  12.6, "gtail": 96.0,
}

# tracks that reach a trunk other than their net's main one
CHANNEL_TRUNKS = {("C9", "ym"): YM_EAST}
WIDE = {"vss": POWER, "vdd": POWER}

TIE_TRUNK = {"R1": "vdd", "R3": "vss", "R4": "vss", "R5": "vss", "R6": "vss"}

reach = {(net, x): [] for net, x in TRUNKS.items()}
reach[("ym", YM_EAST)] = [TRACKS["C5"]["ym"]]
landing["C5"]["ym"].append(YM_EAST)
cut("via3", YM_EAST, TRACKS["C5"]["ym"], "ym")

for channel, tracks in TRACKS.items():
    for net, y in tracks.items():
        xs = landing[channel][net]
        trunk = CHANNEL_TRUNKS.get((channel, net), TRUNKS.get(net))
        if trunk is not None:
            xs = xs + [trunk]
            reach[(net, trunk)].append(y)
            cut("via3", trunk, y, net)
        left, right = min(xs), max(xs)
        if right - left < M3_MIN_AREA_TRACK:
            right = left + M3_MIN_AREA_TRACK
        hwire("m3", y, left, right, net)

for name, net in TIE_TRUNK.items():
    y = ties[name].center().y
    stack(TRUNKS[net], y, 1, 4, net)
    reach[(net, TRUNKS[net])].append(y)

for net, x, y in cap_ends:
    reach[(net, x)].append(y)

for (net, x), heights in reach.items():
    vwire("m4", x, min(heights), max(heights), net, WIDE.get(net, WIRE))

for name in ("R1", "R7"):
    stack(VDD_RISER, ties[name].center().y, 1, 4, "vdd")
vwire("m4", VDD_RISER, ties["R7"].center().y, ties["R1"].center().y, "vdd")

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

LABELS = {
    "C1": ["s", "d", "out", "gp", "gm", "ncas", "fp", "fm", "pr", "vcl", "vr", "pd", "pdb"],
    "C2": ["inp", "inm", "a", "b", "xp", "xm"],
    "C3": ["n9", "n12"],
    "C4": ["lp", "lm", "q1", "q2", "gtail"],
    "C5": ["nbias", "yp", "ym"],
    "C6": ["c"],
    "C7": ["yb"],
}
for channel, nets in LABELS.items():
    for net in nets:
        x = min(landing[channel][net] + ([TRUNKS[net]] if net in TRUNKS else []))
        top.shapes(layer("m3.text")).insert(db.DText(net, db.DTrans(x, TRACKS[channel][net])))
for net in ("vdd", "vss"):
    top.shapes(layer("m4.text")).insert(db.DText(net, db.DTrans(TRUNKS[net], max(reach[(net, TRUNKS[net])]))))

# ------------------------------------------------------------------------------
# Short check
# ------------------------------------------------------------------------------

# LVS finds a short too, but names no wire; this names the two nets and the place.
pieces = {}
for net, name, shape in drawn:
    if net is not None and name.startswith(("m", "tm")):
        pieces.setdefault(name, {}).setdefault(net, db.Region()).insert(shape.to_itype(layout.dbu))
for name, nets in pieces.items():
    names = sorted(nets)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            touching = nets[first].merged().interacting(nets[second].merged())
            if not touching.is_empty():
                where = touching.bbox().to_dtype(layout.dbu).center()
                raise RuntimeError(f"{first} touches {second} on {name} near {where}")

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

target = globals().get("output", "build/gds/lazslew_core.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
