# ------------------------------------------------------------------------------
# lazslew.py : top cell of the lazslew buffer and its abstract
# ------------------------------------------------------------------------------

import math
import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "via3": (49, 0), "via4": (66, 0),
    "m3.pin": (30, 2), "m4.pin": (50, 2), "m3.text": (30, 25), "m4.text": (50, 25),
    "boundary": (189, 0),
}
LEF_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}

WIRE   = 0.30    # signal width on Metal3 and Metal4
VIA    = 0.19    # Via3 and Via4 cut (Vn.a)
PAD    = 0.50    # landing around a single cut
STRAP  = 2.00    # vdd and vss straps at the cell edge
PIN    = 0.50    # width of a signal pin
PIN_IN = 1.00    # depth of a signal pin from the cell edge
MARGIN = 1.50    # boundary beyond the drawn leaves
GRID   = 0.10    # boundary snap

# The out trunk and the Metal5 strap under the G caps carry no label in the
# core, so their places are repeated here from layout/lazslew_core.py.
OUT_TRUNK_X = 47.5
VDD_STRAP   = (15.1, -65.4)

# out leaves eastward over the mirror row, where no Metal3 track runs
OUT_Y    = 58.0
PD_PIN_Y = 10.0

# bias block in the free corner left of the Miller capacitor, under the load row
BIAS_LEFT   = -17.6
BIAS_BOTTOM = -64.4

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x0, y0, x1, y1):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layer(name)).insert(shape)
    return shape


def square(name, x, y, size):
    return box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vwire(name, x, y0, y1, width=WIRE):
    return box(name, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def hwire(name, y, x0, x1, width=WIRE):
    return box(name, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def via3(x, y, pads=True):
    square("via3", x, y, VIA)
    if pads:
        square("m3", x, y, PAD)
        square("m4", x, y, PAD)


def snap(value, direction):
    """value on the boundary grid, outward in direction (-1 or +1)."""
    steps = math.floor(value / GRID + 1e-9) if direction < 0 else math.ceil(value / GRID - 1e-9)
    return round(steps * GRID, 3)


# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

# Both leaves hold PCell variants of the same names (nmosHV, ptap1), so the
# second read renames its own instead of adding shapes to the first's.
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
folder = globals().get("gds", "build/gds")
layout.read(os.path.join(folder, "lazslew_core.gds"), options)
layout.read(os.path.join(folder, "lazslew_bias.gds"), options)
core = layout.cell("lazslew_core")
bias = layout.cell("lazslew_bias")
top = layout.create_cell("lazslew")


def ports(cell, metal="m3"):
    """Metal rectangle under each label of a leaf, in the leaf's own um."""
    pieces = db.Region(cell.begin_shapes_rec(layer(metal))).merged().decompose_trapezoids_to_region()
    found = {}
    for text in cell.shapes(layer(f"{metal}.text")).each():
        point = db.DPoint(text.dtext.x, text.dtext.y).to_itype(layout.dbu)
        hits = [piece.bbox() for piece in pieces.each() if piece.inside(point)]
        if not hits:
            raise RuntimeError(f"{cell.name}: label {text.dtext.string} lies on no shape of {metal}")
        found[text.dtext.string] = max(hits, key=lambda hit: hit.area()).to_dtype(layout.dbu)
    return found


def track(found, name):
    """West end and height of a labelled Metal3 track."""
    return found[name].left, found[name].center().y


core_box = core.dbbox()
bias_box = bias.dbbox()
shift = db.DVector(BIAS_LEFT - bias_box.left, BIAS_BOTTOM - bias_box.bottom)
top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(bias.cell_index(), db.DTrans(shift)))
bias_box = bias_box.moved(shift)
bias_ports = {name: shape.moved(shift) for name, shape in ports(bias).items()}
core_ports = ports(core)
core_trunks = ports(core, "m4")
INP_TRACK   = track(core_ports, "inp")
INM_TRACK_Y = track(core_ports, "inm")[1]
NBIAS_TRACK = track(core_ports, "nbias")
PD_TRUNK    = (track(core_ports, "pd")[0] + WIRE / 2, track(core_ports, "pd")[1])
VDD_TRUNK   = (core_trunks["vdd"].center().x, core_trunks["vdd"].top)
VSS_TRUNK   = (core_trunks["vss"].center().x, core_trunks["vss"].bottom)
for name in ("vdd", "vss", "ibias", "pd", "lp", "nbias"):
    if name not in bias_ports:
        raise RuntimeError(f"lazslew_bias has no {name} label on Metal3")

# ------------------------------------------------------------------------------
# Boundary
# ------------------------------------------------------------------------------

WEST  = snap(min(core_box.left, bias_box.left) - MARGIN, -1)
EAST  = snap(core_box.right + MARGIN, +1)
NORTH = snap(core_box.top + MARGIN + STRAP, +1)
SOUTH = snap(min(core_box.bottom, bias_box.bottom) - MARGIN - STRAP, -1)

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd strap along the north edge, vss strap along the south edge, both on
# Metal4 and joined to the core's trunks
vdd_strap = box("m4", WEST, NORTH - STRAP, EAST, NORTH)
vss_strap = box("m4", WEST, SOUTH, EAST, SOUTH + STRAP)
box("m4", VDD_TRUNK[0] - 0.5, VDD_TRUNK[1] - 1.0, VDD_TRUNK[0] + 0.5, NORTH - STRAP)
box("m4", VSS_TRUNK[0] - 0.5, SOUTH + STRAP, VSS_TRUNK[0] + 0.5, VSS_TRUNK[1] + 1.0)

# bias vss down onto the south strap
port = bias_ports["vss"]
box("m3", port.left, SOUTH + 0.2, port.right, port.top)
x = port.left + 0.35
while x + 0.35 <= port.right + 1e-6:
    square("via3", x, SOUTH + STRAP / 2, VIA)
    x += 0.45

# bias vdd onto the Metal5 strap of the core, which carries no current but the bias block's
port = bias_ports["vdd"]
x, y = port.center().x, VDD_STRAP[1]
box("m3", port.left, y - 0.5, port.right, port.top)
box("m4", port.left, y - 0.5, port.right, y + 0.5)
box("m5", port.left, y - 0.5, VDD_STRAP[0] + 0.5, y + 0.5)
for offset in (-0.25, 0.25):
    square("via3", x + offset, y, VIA)
    square("via4", x + offset, y, VIA)

# ------------------------------------------------------------------------------
# Bias lines
# ------------------------------------------------------------------------------

# nbias rises on Metal4 beside the load row and joins the core's track from the west
port = bias_ports["nbias"]
x = port.center().x
rise = bias_box.top + 1.0
box("m3", port.left, port.top - 0.1, port.right, rise + PAD / 2)
via3(x, rise)
vwire("m4", x, rise, NBIAS_TRACK[1])
via3(x, NBIAS_TRACK[1])
hwire("m3", NBIAS_TRACK[1], x, NBIAS_TRACK[0] + 0.5)

# pd turns west on Metal3 above nbias's via and meets the core's pd trunk,
# which runs from the fold row up to its labelled track
port = bias_ports["pd"]
x = port.center().x
turn = bias_box.top + 2.0
box("m3", port.left, port.top - 0.1, port.right, turn + WIRE / 2)
hwire("m3", turn, x, PD_TRUNK[0])
via3(PD_TRUNK[0], turn)
vwire("m4", PD_TRUNK[0], turn, PD_TRUNK[1])

# lp rises east of pd and runs west above pd's turn to its pin
port = bias_ports["lp"]
x = port.center().x
lp_y = snap(bias_box.top + 3.0, +1)
box("m3", port.left, port.top - 0.1, port.right, lp_y + WIRE / 2)
hwire("m3", lp_y, WEST + WIRE / 2, x)

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# feedback: inm onto the out trunk where the trunk crosses the inm track
via3(OUT_TRUNK_X, INM_TRACK_Y, pads=False)

# in from the west edge onto the inp track
hwire("m3", INP_TRACK[1], WEST + WIRE / 2, INP_TRACK[0] + 0.5)

# out from the out trunk to the east edge
via3(OUT_TRUNK_X, OUT_Y)
hwire("m3", OUT_Y, OUT_TRUNK_X, EAST - WIRE / 2)

# pd from its trunk to the west edge
via3(PD_TRUNK[0], PD_PIN_Y)
hwire("m3", PD_PIN_Y, WEST + WIRE / 2, PD_TRUNK[0])

# ibias from the bias block to the west edge
port = bias_ports["ibias"]
box("m3", WEST, port.center().y - WIRE / 2, port.left + 0.1, port.center().y + WIRE / 2)

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# name     metal  direction  use        side
PINS = [
    ("vdd",   "m4", "INOUT",   "POWER",   vdd_strap),
    ("vss",   "m4", "INOUT",   "GROUND",  vss_strap),
    ("in",    "m3", "INPUT",   "ANALOG",  db.DBox(WEST, INP_TRACK[1] - PIN / 2, WEST + PIN_IN, INP_TRACK[1] + PIN / 2)),
    ("pd",    "m3", "INPUT",   "SIGNAL",  db.DBox(WEST, PD_PIN_Y - PIN / 2, WEST + PIN_IN, PD_PIN_Y + PIN / 2)),
    ("lp",    "m3", "INPUT",   "SIGNAL",  db.DBox(WEST, lp_y - PIN / 2, WEST + PIN_IN, lp_y + PIN / 2)),
    ("ibias", "m3", "INPUT",   "ANALOG",  db.DBox(WEST, bias_ports["ibias"].center().y - PIN / 2,
                                                  WEST + PIN_IN, bias_ports["ibias"].center().y + PIN / 2)),
    ("out",   "m3", "OUTPUT",  "ANALOG",  db.DBox(EAST - PIN_IN, OUT_Y - PIN / 2, EAST, OUT_Y + PIN / 2)),
]

for name, metal, _, _, shape in PINS:
    box(metal, shape.left, shape.bottom, shape.right, shape.top)
    box(f"{metal}.pin", shape.left, shape.bottom, shape.right, shape.top)
    centre = shape.center()
    top.shapes(layer(f"{metal}.text")).insert(db.DText(name, db.DTrans(centre.x, centre.y)))

box("boundary", WEST, SOUTH, EAST, NORTH)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# origin at the lower-left corner of the boundary
origin = db.DTrans(-WEST, -SOUTH)
top.transform(origin)
target = globals().get("output", "build/gds/lazslew.gds")
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)

# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

width, height = EAST - WEST, NORTH - SOUTH


def rect(shape):
    return f"RECT {shape.left:.3f} {shape.bottom:.3f} {shape.right:.3f} {shape.top:.3f} ;"


lines = [
    "VERSION 5.7 ;",
    'BUSBITCHARS "[]" ;',
    'DIVIDERCHAR "/" ;',
    "",
    "MACRO lazslew",
    "  CLASS BLOCK ;",
    "  ORIGIN 0 0 ;",
    "  FOREIGN lazslew 0 0 ;",
    f"  SIZE {width:.3f} BY {height:.3f} ;",
    "  SYMMETRY X Y ;",
]
for name, metal, direction, use, shape in PINS:
    lines += [
        f"  PIN {name}",
        f"    DIRECTION {direction} ;",
        f"    USE {use} ;",
        "    PORT",
        f"      LAYER {LEF_NAMES[metal]} ;",
        f"        {rect(shape.transformed(origin))}",
        "    END",
        f"  END {name}",
    ]

# Every metal of the cell is blocked over its whole extent, pins excepted, so
# nothing is routed across the folds or over the capacitor plates.
lines.append("  OBS")
flat = top.dbbox()
for metal, lef_name in LEF_NAMES.items():
    region = db.Region(top.begin_shapes_rec(layer(metal)))
    if region.is_empty():
        continue
    blocked = db.Region(region.bbox())
    for name, pin_metal, _, _, shape in PINS:
        if pin_metal == metal:
            blocked -= db.Region(shape.transformed(origin).to_itype(layout.dbu))
    lines.append(f"    LAYER {lef_name} ;")
    for piece in blocked.decompose_trapezoids_to_region().each():
        lines.append(f"      {rect(piece.bbox().to_dtype(layout.dbu))}")
lines += ["  END", "END lazslew", "", "END LIBRARY", ""]

abstract = globals().get("lef", "build/lef/lazslew.lef")
os.makedirs(os.path.dirname(abstract) or ".", exist_ok=True)
with open(abstract, "w") as handle:
    handle.write("\n".join(lines))
