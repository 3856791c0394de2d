# ------------------------------------------------------------------------------
# well_cap.py : input-stage well capacitance added on S, scratch run
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT      = Path(__file__).resolve().parent.parent
GDS       = ROOT / "build" / "gds" / "lazslew_core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "lazslew_core.spice"
CONFIG    = ROOT / "signoff" / "lazslew.toml"
SCRATCH   = Path("build/well_cap")
DOC       = ROOT / "doc" / "well_cap.rst"

NWELL    = (31, 0)
S_NET    = "xwta_s"
BENCHES  = ["fvf", "settle", "acquire"]
CORNERS  = ["ff_cold", "ss_hot"]
FIGURES  = [("fvf", "pm_deg", "FVF margin, least state (deg)"),
            ("settle", "time_ns", "Settling to 0.18 mV (ns)"),
            ("settle", "overshoot_pct", "Full-step overshoot, switch closed (%)"),
            ("acquire", "time_ns", "Acquisition to 0.59 mV (ns)"),
            ("acquire", "open_overshoot_pct", "Full-step overshoot, switch open (%)")]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Well of S
# ------------------------------------------------------------------------------

def s_well(path):
    """(area um2, perimeter um) of the input-stage well, the lower of the core's two nwells."""
    if not path.exists():
        sys.exit(f"{path} is missing; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    wells = sorted(region.each(), key=lambda polygon: polygon.bbox().bottom)

    # The PMOS row on vdd lies above the input array, whose well is S.
    if len(wells) != 2:
        sys.exit(f"{path.name} holds {len(wells)} nwells, two expected (the PMOS row and the input array)")
    well = wells[0]
    return well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu


def diode_size(area, perimeter):
    """w and l of a rectangle with the well's area and perimeter, as the kit's ddnwpsub takes them."""
    half = perimeter / 2
    root = half * half - 4 * area
    if root < 0:
        sys.exit(f"no rectangle has {area:.1f} um2 inside {perimeter:.1f} um")
    return (half + math.sqrt(root)) / 2, (half - math.sqrt(root)) / 2


# ------------------------------------------------------------------------------
# Scratch copies
# ------------------------------------------------------------------------------

def scratch(name, extra):
    text = EXTRACTED.read_text()
    if f" {S_NET} " not in text:
        sys.exit(f"{EXTRACTED.name} has no net {S_NET}; run signoff extract signoff/lazslew_core.toml lazslew_core")
    if re.search(rf"(?im)^\S+ {S_NET} \S+ ddnwpsub", text):
        sys.exit(f"{EXTRACTED.name} already holds a well diode on {S_NET}")
    netlist = SCRATCH / f"lazslew_core_{name}.spice"
    netlist.write_text(text.replace(".ends", extra + ".ends", 1) if extra else text)

    # the core from the scratch netlist, no layout key, no planted faults
    config = CONFIG.read_text()
    config, count = re.subn(r'name\s*=\s*"lazslew_core"\nlayout\s*=\s*"[^"]*"',
                            f'name      = "lazslew_core"\nschematic = "{netlist}"', config)
    if count != 1:
        sys.exit(f"{CONFIG.name} has no layout key of lazslew_core to replace")
    config = re.sub(r"(?s)\n# -+\n# Planted faults.*", "\n", config)
    path = SCRATCH / f"{name}.toml"
    path.write_text(config)
    return path


def run(name, config):
    done = subprocess.run(["signoff", "sim", str(config), *BENCHES, "--corner", ",".join(CORNERS),
                           "--samples", "0", "--out", str(SCRATCH / f"runs_{name}"), "-j", "4"],
                          cwd=ROOT, capture_output=True, text=True)
    (SCRATCH / f"{name}.log").write_text(done.stdout + done.stderr)
    figures = {}
    for bench, corner, values in re.findall(r"(?m)^(\w+) (\w+): (.*)$", done.stdout):
        for key, value in re.findall(rf"(\w+)=({NUMBER})", values):
            figures[(bench, corner, key)] = float(value)
    missing = [(bench, corner, key) for bench, key, _ in FIGURES for corner in CORNERS
               if (bench, corner, key) not in figures]
    if done.returncode != 0 or missing:
        sys.exit(f"signoff sim of {name} failed or printed no {missing[:1]}, see {SCRATCH / (name + '.log')}")
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    os.chdir(ROOT)
    SCRATCH.mkdir(parents=True, exist_ok=True)
    area, perimeter = s_well(GDS)
    width, length = diode_size(area, perimeter)
    diode = f"XNWELL {S_NET} vss ddnwpsub w={width:.3f}u l={length:.3f}u\n"

    plain = run("plain", scratch("plain", ""))
    well = run("well", scratch("well", diode))

    rows = [f"   {label:<40s}  {corner:<8s}  {plain[(bench, corner, key)]:>9.2f}  {well[(bench, corner, key)]:>9.2f}"
            for bench, key, label in FIGURES for corner in CORNERS]
    rule = f"   {'=' * 40}  {'=' * 8}  {'=' * 9}  {'=' * 9}"
    DOC.write_text(f"""..
   Generated by layout/well_cap.py (make wellcap), do not edit.

Well capacitance of S
=====================

The extracted netlist holds no capacitance of the input-stage nwell, which is the node S. The
well measures {area:.1f} um2 with {perimeter:.1f} um of edge in build/gds/lazslew_core.gds. The
run adds the kit's nwell to substrate junction (ddnwpsub, w = {width:.3f} um and l = {length:.3f} um)
from S to vss in a scratch copy of the extracted core, and runs the benches on both copies.
Both columns are extracted, with lazslew_bias from its schematic.

{rule}
   {'Figure':<40s}  {'Corner':<8s}  {'Without':>9s}  {'With':>9s}
{rule}
""" + "\n".join(rows) + f"\n{rule}\n")
    print(DOC.read_text())


if __name__ == "__main__":
    main()
