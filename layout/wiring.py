# ------------------------------------------------------------------------------
# wiring.py : extracted wiring capacitance of the budgeted nets
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "lazslew_core.spice"

# net    budget (fF)
BUDGET = {
    "s":   30,
    "a":   10,
    "b":   10,
    "c":   10,
    "d":   10,
    "out": 20,
    "gp":   5,
    "gm":   5,
}
SUPPLIES = ("vdd", "vss")


def bare(net):
    # hierarchical names come out as xwta_s, xload_c and so on
    return re.sub(r"^x[a-z]+_", "", net.lower())


def read_capacitors(path):
    if not path.exists():
        sys.exit(f"{path} is missing; run signoff extract signoff/lazslew_core.toml lazslew_core")

    capacitors = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4:
            sys.exit(f"unparsed wiring line in {path.name}: {line}")
        capacitors.append((bare(words[1]), bare(words[2]), float(words[3]) * 1e15))
    if not capacitors:
        sys.exit(f"{path.name} holds no wiring capacitors")
    return capacitors


def main():
    capacitors = read_capacitors(EXTRACTED)
    print("| Net | Total (fF) | To vdd and vss (fF) | Budget (fF) |")
    print("|---|---|---|---|")
    for net, budget in BUDGET.items():
        touching = [(first, second, value) for first, second, value in capacitors if net in (first, second)]
        if not touching:
            sys.exit(f"net {net} has no wiring capacitor in {EXTRACTED.name}; is it labelled?")
        total = sum(value for _, _, value in touching)
        supply = sum(value for first, second, value in touching if {first, second} & set(SUPPLIES))
        print(f"| {net} | {total:.1f} | {supply:.1f} | {budget} |")


if __name__ == "__main__":
    main()
