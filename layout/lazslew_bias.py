# ------------------------------------------------------------------------------
# lazslew_bias.py : drawn bias block of the lazslew buffer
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
                                          "..", "circuits", "lazslew_bias.spice"))

PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# parts a device is cut into, for the common centroid of the sink mirror
PARTS = {"MB1": 2, "MB2": 1, "MB3": 1, "MB4": 1, "MB5": 1, "MB6": 1, "MB7": 1, "MB8": 1, "MB9": 1}

DEVICES = read_devices(SCHEMATIC, "lazslew_bias")
if sorted(DEVICES) != sorted(PARTS):
    raise RuntimeError(f"{SCHEMATIC} holds {sorted(DEVICES)}, the drawing has {sorted(PARTS)}")
SIZES = {name: (PCELLS[model], in_um(params["w"]), in_um(params["l"]), int(params["ng"]))
         for name, (model, params, _) in DEVICES.items()}
if any(fingers != 1 for _, _, _, fingers in SIZES.values()):
    raise RuntimeError("every part of the bias block is drawn with one finger")

# the end dummies of the sink row are parts of XMB1
SIZES["MBD"] = SIZES["MB1"]
PARTS["MBD"] = PARTS["MB1"]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m3.text": (30, 25),
}

WIRE   = 0.30    # signal width on Metal1 to Metal3
POWER  = 1.00    # width of the vdd and vss ports
VIA_SIZE  = 0.19    # V1.a to V4.a
CONT_SIZE = 0.16    # Cnt.a
M2_SPACE  = 0.21    # M2.b
PAD    = 0.31    # Metal1 square of a gate head, large enough for M1.d
HEAD   = 0.40    # poly head beside the Activ
GAP    = 0.80    # Activ to Activ between parts in a row, heads apart

canvas = Canvas("lazslew_bias", LAYERS, VIA_SIZE, WIRE)
layout, top, drawn = canvas.layout, canvas.top, canvas.drawn
layer, box, square, cut = canvas.layer, canvas.box, canvas.square, canvas.cut
vwire, hwire, pcell = canvas.vwire, canvas.hwire, canvas.pcell


def shapes_of(cell, name, trans):
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((trans * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()),
                  key=lambda b: b.bottom)


def um(value):
    return f"{value:.4g}u"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Mos:
    """A MOS part turned upright: channel along y, gate head on one side."""

    def __init__(self, name, x, y, lower, upper, gate, side):
        kind, width, length, fingers = SIZES[name]
        width /= PARTS[name]
        cell = pcell(kind, w=um(width), l=um(length), ng=fingers)
        trans = db.DTrans(db.DTrans.R90.rot, False, x + width, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.name, self.x, self.right = name, x, x + width
        self.gate = gate
        strips = [b for b in shapes_of(cell, "m1", trans) if b.width() > b.height()]
        self.height = (trans * cell.dbbox_per_layer(layer("activ"))).height()

        # gate head, Cont and Via1 stacked on one pad
        self.head_x = x - 0.25 if side == "left" else self.right + 0.25
        self.head_y = y + self.height / 2
        outer = self.head_x - 0.15 if side == "left" else self.head_x + 0.15
        inner = x if side == "left" else self.right
        box("poly", outer, self.head_y - 0.15, inner, self.head_y + 0.15)
        square("cont", self.head_x, self.head_y, CONT_SIZE)
        drain = upper if kind == "nmosHV" else lower
        gate_net = drain if gate == "diode" else lower if gate == "dummy" else gate
        square("m1", self.head_x, self.head_y, PAD, gate_net)

        # bars, widened over the head column where the gate joins them
        column = (self.head_x - PAD / 2, self.head_x + PAD / 2)
        self.bars = {}
        for end, net, low, high in [("lower", lower, y - 0.40, strips[0].top),
                                    ("upper", upper, strips[-1].bottom, y + self.height + 0.40)]:
            joined = gate == "dummy" or (gate == "diode" and net == drain)
            x0, x1 = (min(x, column[0]), max(self.right, column[1])) if joined else (x, self.right)
            self.bars[end] = (net, box("m1", x0, low, x1, high, net))
            if joined:
                bottom, top_y = sorted((self.head_y, low if end == "lower" else high))
                box("m1", column[0], bottom, column[1], top_y, net)

    def terminals(self):
        """(net, x, y) of every bar or head that drops to the channel."""
        found = []
        bars = [(net, bar) for net, bar in self.bars.values() if net not in ("vss", "vdd")]

        # Where both bars drop, the stubs leave at opposite ends of the part, because
        # the lower stub passes the upper bar on its way to the channel. A diode too
        # narrow for two stubs drops its drain from the gate head, which the bar joins.
        if len(bars) == 2 and self.right - self.x - WIRE < WIRE + M2_SPACE and self.gate == "diode":
            drain = next(net for net, bar in bars if bar is self.bars["upper"][1])
            found.append((drain, self.head_x, self.head_y))
            bars = [(net, bar) for net, bar in bars if net != drain]
            xs = [(self.x + self.right) / 2]
            if abs(xs[0] - self.head_x) < WIRE + M2_SPACE:
                raise RuntimeError(f"{self.name} is too narrow for a stub beside its head")
        elif len(bars) == 2:
            xs = [self.x + WIRE / 2, self.right - WIRE / 2]
            if xs[1] - xs[0] < WIRE + M2_SPACE:
                raise RuntimeError(f"{self.name} is too narrow for two stubs")
        else:
            xs = [(self.x + self.right) / 2]
        for (net, bar), x in zip(bars, xs):
            found.append((net, x, bar.center().y))
        if self.gate not in ("diode", "dummy"):
            found.append((self.gate, self.head_x, self.head_y))
        return found


def row(y, x, parts):
    """Parts left to right from x, GAP apart and a head more where one lies between."""
    placed = []
    for name, lower, upper, gate, side in parts:
        if side == "left":
            x += HEAD
        part = Mos(name, x, y, lower, upper, gate, side)
        placed.append(part)
        x = part.right + GAP + (HEAD if side == "right" else 0)
    return placed


def tie_strip(kind, x0, x1, y, parts, end):
    """Substrate or well tie along a row, joined to the bars at that end of it."""
    height = 1.0 if kind == "ntap1" else 0.6
    cell = pcell(kind, w=um(x1 - x0), l=um(height))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y)))
    net = parts[0].bars[end][0]
    metal = box("m1", x0 + 0.08, y + 0.18, x1 - 0.08, y + height - 0.18, net)
    for part in parts:
        bar_net, bar = part.bars[end]
        if bar_net == net:
            box("m1", bar.left, min(bar.bottom, metal.top - 0.01), bar.right, max(bar.top, metal.bottom + 0.01), net)
    return metal


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

NMOS_Y = 0.0
PMOS_Y = 8.6

# sink mirror in a common centroid with the low-power diode beside MB5,
# pull-downs and the low-power switch at the end, sources down to the substrate tie
# name   lower  upper    gate     head
nmos = row(NMOS_Y, 0.0, [
    ("MBD",  "vss", "vss",   "dummy", "left"),
    ("MB1",  "vss", "ibias", "diode", "left"),
    ("MB2",  "vss", "pbias", "ibias", "left"),
    ("MB5",  "vss", "nbias", "diode", "left"),
    ("MB8",  "nsw", "nbias", "diode", "left"),
    ("MB1",  "vss", "ibias", "diode", "left"),
    ("MBD",  "vss", "vss",   "dummy", "right"),
    ("MB6",  "vss", "ibias", "pd",    "right"),
    ("MB7",  "vss", "nbias", "pd",    "left"),
    ("MB9",  "vss", "nsw",   "lp",    "right"),
])

# PMOS pair with heads facing, sources up to the well tie
pmos = row(PMOS_Y, 2.1, [
    ("MB3",  "pbias", "vdd", "diode", "right"),
    ("MB4",  "nbias", "vdd", "pbias", "left"),
])

# ------------------------------------------------------------------------------
# Wells and ties
# ------------------------------------------------------------------------------

def extent(parts):
    return min(p.x - HEAD for p in parts) - 0.8, max(p.right + HEAD for p in parts) + 0.8

x0, x1 = extent(nmos)
substrate_y = NMOS_Y - 1.5
substrate = tie_strip("ptap1", x0, x1, substrate_y, nmos, "lower")

# one well for the pair, wide enough for NW.e1 around the tie
p0, p1 = extent(pmos)
well_y = PMOS_Y + pmos[0].height + 0.9
well = tie_strip("ntap1", p0, p1, well_y, pmos, "upper")
box("nwell", p0 - 0.8, PMOS_Y - 1.7, p1 + 0.8, well_y + 1.8)

# one oxide shape over both rows, since TGO.e wants 0.86 um between two
box("tgo", min(x0, p0) - 0.8, substrate_y - 0.8, max(x1, p1) + 0.8, well_y + 1.8)

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# One net a track, reached from both rows. The nsw track runs lowest, under the
# nbias and pd risers, and lp has a single landing east of every other.
TRACKS = {"nsw": 5.1, "ibias": 5.7, "pbias": 6.3, "nbias": 6.9, "pd": 7.5, "lp": 8.1}
landing = {net: [] for net in TRACKS}


def drop(net, x, y):
    """Metal2 stub from a Metal1 bar or head at (x, y) to its track."""
    track = TRACKS[net]
    cut("via1", x, y, net)
    vwire("m2", x, y, track, net)
    cut("via2", x, track, net)
    landing[net].append(x)


for part in nmos + pmos:
    for net, x, y in part.terminals():
        drop(net, x, y)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd comes down the left side on Metal2 from the well tie to the bottom edge
VDD_X = x0 - 1.5
BOTTOM = substrate_y - 2.0
box("m1", VDD_X - POWER / 2, well.bottom, well.left + 0.01, well.top, "vdd")
box("m2", VDD_X - POWER / 2, BOTTOM + 0.5, VDD_X + POWER / 2, well.top, "vdd")
for offset in (-0.25, 0.25):
    cut("via1", VDD_X + offset, well.center().y, "vdd")
    cut("via2", VDD_X + offset, BOTTOM + 1.0, "vdd")

# vss leaves the substrate tie at its right end
VSS_X = x1 - 1.5
box("m2", VSS_X - POWER / 2, BOTTOM + 0.5, VSS_X + POWER / 2, substrate.top, "vss")
for offset in (-0.25, 0.25):
    cut("via1", VSS_X + offset, substrate.center().y, "vss")
    cut("via2", VSS_X + offset, BOTTOM + 1.0, "vss")

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------

# The nbias, pd and lp ports rise from their tracks over the NMOS row, right of
# the PMOS well, from MB5's drain and the gate heads of MB7 and MB9.
named = {part.name: part for part in nmos}
RISERS = {
    "nbias": (named["MB5"].x + named["MB5"].right) / 2,
    "pd":    named["MB7"].head_x,
    "lp":    named["MB9"].head_x,
}
outline = top.dbbox()
left, bottom, top_edge = outline.left, min(outline.bottom, BOTTOM), outline.top

for net, y in TRACKS.items():
    xs = landing[net] + ([RISERS[net]] if net in RISERS else [])
    start = left + WIRE / 2 if net == "ibias" else min(xs)
    hwire("m3", y, start, max(xs), net)

for net, x in RISERS.items():
    box("m3", x - WIRE / 2, TRACKS[net], x + WIRE / 2, top_edge, net)
for net, x in [("vdd", VDD_X), ("vss", VSS_X)]:
    box("m3", x - POWER / 2, bottom, x + POWER / 2, BOTTOM + 1.5, net)

# labels just inside the edge, and pbias on its track for probes
LABELS = {
    "ibias": (left + 0.2, TRACKS["ibias"]),
    "nbias": (RISERS["nbias"], top_edge - 0.2),
    "pd":    (RISERS["pd"], top_edge - 0.2),
    "lp":    (RISERS["lp"], top_edge - 0.2),
    "vdd":   (VDD_X, bottom + 0.2),
    "vss":   (VSS_X, bottom + 0.2),
    "pbias": (min(landing["pbias"]), TRACKS["pbias"]),
}
for net, (x, y) in LABELS.items():
    top.shapes(layer("m3.text")).insert(db.DText(net, db.DTrans(x, y)))

# origin at the lower left corner, for placement
top.transform(db.DTrans(-left, -bottom))

# ------------------------------------------------------------------------------
# Short check
# ------------------------------------------------------------------------------

# LVS finds a short too, but names no wire; this names the two nets and the place.
pieces = {}
for net, name, shape in drawn:
    if net is not None and name.startswith("m"):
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

target = globals().get("output", "build/gds/lazslew_bias.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
