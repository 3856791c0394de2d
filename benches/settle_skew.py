# ------------------------------------------------------------------------------
# settle_skew.py : full-range steps with 12 mV on M1, both signs
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lazslew import netlist, post  # noqa: E402

BODY = ROOT / "benches" / "settle_body.spice"
STEP = ROOT / "benches" / "settle_step.spice"

M1_MODEL = "sg13_hv_pmos"
M1_NETS  = {"gate": "inp", "drain": "a", "source": "s"}
SHIFT    = 0.012        # V on delvto
RECORDS  = {"plus": ("skew_plus.txt", +1), "minus": ("skew_minus.txt", -1)}


class SkewError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# M1 in the netlist
# ------------------------------------------------------------------------------

def find_m1(text, circuits=netlist.CIRCUITS):
    """(schematic levels that the netlist lacks, M1 pieces) for the netlist's text."""
    levels = netlist.completed(text, [netlist.CORE, "lazslew"], circuits)
    whole = netlist.read(text + "\n" + levels)
    reference = netlist.schematic_reference(M1_MODEL, M1_NETS, circuits)
    found = netlist.located(whole, M1_MODEL, M1_NETS, reference)
    for piece in found:
        if not all(re.fullmatch(r"\w+", name) for name in piece.path):
            raise SkewError(f"{'.'.join(piece.path)} is no name that ngspice's alter can reach")
    return levels, found


def threshold(piece):
    return "@n." + ".".join(("xdut", "xcore") + piece.path) + f".n{M1_MODEL}[delvto]"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def control(found):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    lines += [f"let skew_base_{index} = {threshold(piece)}" for index, piece in enumerate(found)]

    # The shift is added to each piece's own draw, so a mismatch sample keeps it.
    for sign, (record, direction) in RECORDS.items():
        for index, piece in enumerate(found):
            lines.append(f"alter {threshold(piece)} = skew_base_{index} {'+' if direction > 0 else '-'} {SHIFT}")
            lines.append(f"let skew_read_{index} = {threshold(piece)} - skew_base_{index}")
            lines.append(f"echo skew_read {sign} {index} $&skew_read_{index}")
        lines.append("tran 0.2n 3u")
        lines.append(f"wrdata {record} v(src) v(hold)")
    return "\n".join(lines)


def deck(header, netlist_path, levels_path, found):
    levels = f".include {levels_path}\n" if levels_path else ""
    return f"""lazslew settling with a skewed input pair
.include {header}
.include {netlist_path}
{levels}.include {BODY}
.include {STEP}

.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
{control(found)}
.endc

.end
"""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def check_shifts(log, count):
    """Every piece must read back exactly the shift asked of it in both runs, or alter missed it."""
    read = {(sign, int(index)): float(value)
            for sign, index, value in re.findall(r"(?m)^skew_read (\w+) (\d+) (\S+)", log)}
    for sign, (_, direction) in RECORDS.items():
        for index in range(count):
            value = read.get((sign, index))
            if value is None or abs(value - direction * SHIFT) > 1e-6:
                raise SkewError(f"piece {index} of M1 reads back {value} V of shift in the {sign} run, "
                                f"{direction * SHIFT:+.3f} V asked")


def simulate(folder, text, count):
    (folder / "settle_skew.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "settle_skew.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "settle_skew.log").write_text(log)
    if done.returncode != 0 or netlist.NGSPICE_ERROR.search(log):
        raise SkewError(f"ngspice failed in {folder}, see settle_skew.log")
    check_shifts(log, count)
    for record, _ in RECORDS.values():
        if not (folder / record).is_file():
            raise SkewError(f"ngspice wrote no {record} in {folder}")


def main():
    header, netlist_path, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist_path and folder):
        raise SkewError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)

    levels, found = find_m1(Path(netlist_path).read_text())
    levels_path = None
    if levels:
        levels_path = folder / "schematic_levels.spice"
        levels_path.write_text(levels + "\n")
    print(f"settle_skew: found {len(found)} M1 device{'s' * (len(found) != 1)} in {found[0].subcircuit}, "
          f"{netlist.width(found) * 1e6:.4g} um in all, shifted by {SHIFT * 1e3:+.0f} and {-SHIFT * 1e3:+.0f} mV")

    simulate(folder, deck(header, netlist_path, levels_path, found), len(found))
    return post.main(["settle", "--records", *(record for record, _ in RECORDS.values())])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SkewError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"settle_skew: {error}", file=sys.stderr)
        sys.exit(1)
