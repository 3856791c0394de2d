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
JUNCTION_MODEL = "doutcaparea_mod"    # area and edge capacitance of ddnwpsub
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


def junction_card(path, model=JUNCTION_MODEL):
    """The kit's nwell to substrate capacitance model as a card of its own, at a well with no spacing (xds = 0).

    The kit keeps the model inside its ddnwpsub subcircuit, which a cell netlist cannot place, so its
    parameters are read from the library and evaluated here.
    """
    if not path.is_file():
        sys.exit(f"{path} is missing; PDK_ROOT must hold the ihp-sg13g2 kit")
    text = path.read_text()
    match = re.search(rf"(?ims)^\.model\s+{model}\s+d\b(.*?)(?=^\s*\.|\Z)", text)
    if not match:
        sys.exit(f"{path.name} has no model {model}")
    values = {}
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", match[1]):
        expression = value.strip("'").replace("**", "^").replace("^", "**")
        try:
            values[key.lower()] = float(eval(expression, {"__builtins__": {}}, {"xds": 0.0, "sqrt": math.sqrt}))
        except (SyntaxError, NameError, TypeError, ZeroDivisionError):
            sys.exit(f"can't read {key} = {value} of {model} in {path.name}")
    missing = [key for key in ("cj", "mj", "vj", "cjsw", "mjsw", "php") if key not in values]
    if missing:
        sys.exit(f"{model} in {path.name} lacks {' '.join(missing)}")
    card = " ".join(f"{key}={values[key]:.6g}" for key in ("cj", "mj", "vj", "cjsw", "mjsw", "php"))
    return f".model nwell_junction d is=1e-25 {card}"


def junction_zero_bias(card, area, perimeter):
    """Capacitance of the card at zero bias in fF, for the report."""
    values = dict((key, float(value)) for key, value in re.findall(rf"(\w+)=({NUMBER})", card))
    return (values["cj"] * area + values["cjsw"] * perimeter) * 1e15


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
    # a row may miss, which sets the exit code, but no run may fail to give its figures
    if missing or re.search(r"(?mi)^\s*error\b", done.stdout + done.stderr) or "Not a sign-off" not in done.stdout:
        sys.exit(f"signoff sim of {name} failed or printed no {missing[:1]}, see {SCRATCH / (name + '.log')}")
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    os.chdir(ROOT)
    SCRATCH.mkdir(parents=True, exist_ok=True)
    area, perimeter = s_well(GDS)
    card = junction_card(Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
                         / "models" / "diodes.lib")
    zero_bias = junction_zero_bias(card, area, perimeter)
    diode = f"{card}\nDNWELL vss {S_NET} nwell_junction area={area:.2f} pj={perimeter:.2f}\n"

    plain = run("plain", scratch("plain", ""))
    well = run("well", scratch("well", diode))

    rows = [f"   {label:<40s}  {corner:<8s}  {plain[(bench, corner, key)]:>9.2f}  {well[(bench, corner, key)]:>9.2f}"
            for bench, key, label in FIGURES for corner in CORNERS]
    rule = f"   {'=' * 40}  {'=' * 8}  {'=' * 9}  {'=' * 9}"
    DOC.write_text(f"""..
   Generated by layout/well_cap.py (make wellcap), do not edit.

The extracted netlist holds no capacitance of the input-stage nwell, which is the node S. The
well measures {area:.1f} um2 with {perimeter:.1f} um of edge in build/gds/lazslew_core.gds. The
run adds a junction diode from vss to S with the area and edge capacitance of the kit's nwell to
substrate junction (the {JUNCTION_MODEL} card of ddnwpsub, read from the kit at run time, {zero_bias:.1f} fF
at zero bias) in a scratch copy of the extracted core, and runs the benches on both copies.
Both columns are extracted, with lazslew_bias from build/gds/lazslew_bias.gds.

{rule}
   {'Figure':<40s}  {'Corner':<8s}  {'Without':>9s}  {'With':>9s}
{rule}
""" + "\n".join(rows) + f"\n{rule}\n")
    print(DOC.read_text())


if __name__ == "__main__":
    main()
