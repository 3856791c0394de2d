# ------------------------------------------------------------------------------
# characteristics.py : datasheet table from the last sign-off run
# ------------------------------------------------------------------------------

import csv
import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "characteristics.rst"
CONFIGS = ("lazslew", "lazslew_core")

# what each configuration simulates, for the view column
VIEWS = {
    "lazslew":      "extracted core, schematic bias",
    "lazslew_core": "extracted core, kit diode for nbias",
}
MODEL_ROWS = {"model_agreement": "model against extracted core, schematic bias"}

# figures that benches print without a row, in the release run of lazslew.toml
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LOGS    = ("run.log", "post.log", "command.log")
PRINTED = [
    ("fvf",       "window_v",       "V",  "Follower drain-source voltage over saturation, in = 0.4 V"),
    ("fvf",       "shunt_window_v", "V",  "Shunt drain-source voltage over saturation, in = 1.6 V"),
    ("reference", "idd_ua",         "uA", "Supply at rest with ibias at 6 uA"),
    ("overload",  "in_min_v",       "V",  "Input pin with the source at 0 V"),
    ("overload",  "in_max_v",       "V",  "Input pin with the source at vdd"),
    ("overload",  "kick_mv",        "mV", "Input kick on the return into the range"),
    ("overload",  "idd_low_ua",     "uA", "Supply with the input at 0 V"),
    ("overload",  "idd_high_ua",    "uA", "Supply with the input at vdd"),
    ("pdown",     "entry_ns",       "ns", "pd rising to a supply under 1 uA"),
]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def specs(config):
    """Spec rows of a configuration and of the file it includes, in file order."""
    path = ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def values(config):
    path = ROOT / "build" / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path.relative_to(ROOT)} is missing, run `signoff run signoff/{config}.toml` first")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path.relative_to(ROOT)}: row {line['row']} holds '{line['value']}'") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def run_name(config):
    path = ROOT / "build" / "signoff" / config / "report.json"
    if not path.is_file():
        raise TableError(f"{path.relative_to(ROOT)} is missing")
    report = json.loads(path.read_text())
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    flag = " --release" if report.get("release") else ""
    return f"``signoff run signoff/{config}.toml{flag}``, {stamp}, verdict {report.get('verdict', 'unknown')}"


def printed(text):
    """{name: value} of the name = number lines of a bench log, the last one of each name."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text)}


def printed_figure(config, bench, corner, name):
    folder = ROOT / "build" / "signoff" / config / "spec" / bench / corner
    found = {}
    for log in LOGS:
        if (folder / log).is_file():
            found.update(printed((folder / log).read_text()))
    if name not in found:
        raise TableError(f"{folder.relative_to(ROOT)} holds no figure {name}, run `signoff run signoff/{config}.toml` first")
    return found[name]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}".strip()
    return f"at least {spec['min']:g} {unit}".strip()


def worst(spec, measured):
    pick = max if "max" in spec else min
    where, value = pick(measured, key=lambda item: item[1])
    return where, value


def holds(spec, value):
    return value <= spec["max"] if "max" in spec else value >= spec["min"]


def rows(config):
    found = values(config)
    table = []
    for spec in specs(config):
        measured = found.get(spec["name"])
        if not measured:
            table.append((spec, None, None, "not measured"))
            continue
        where, value = worst(spec, measured)
        verdict = "met" if holds(spec, value) else "missed"
        if spec.get("stretch"):
            verdict += ", stretch"
        table.append((spec, where, value, verdict))
    return table


def cell(text):
    return str(text).replace("\n", " ")


def document():
    lines = [
        ".. Generated by doc/characteristics.py from build/signoff/*/spec/values.csv; do not edit.",
        "",
    ]
    for config in CONFIGS:
        lines += [
            f"Run: {run_name(config)}.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "   :widths: 30 16 14 16 12 12",
            "",
            "   * - Parameter",
            "     - Limit",
            "     - Worst figure",
            "     - Where",
            "     - Verdict",
            "     - View",
        ]
        for spec, where, value, verdict in rows(config):
            figure = "" if value is None else f"{value:.4g} {spec.get('unit', '')}".strip()
            view = MODEL_ROWS.get(spec["name"], VIEWS[config])
            lines += [
                f"   * - {cell(spec.get('about', spec['name']))} ({spec['name']})",
                f"     - {limit_text(spec)}",
                f"     - {figure}",
                f"     - {cell(where or '')}",
                f"     - {verdict}",
                f"     - {view}",
            ]
        lines.append("")

    lines += [
        "Figures printed without a row, from the same run of lazslew.toml:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 8 " + " ".join("13" for _ in CORNERS),
        "",
        "   * - Figure",
        "     - Unit",
    ] + [f"     - {corner}" for corner in CORNERS]
    for bench, name, unit, label in PRINTED:
        lines += [f"   * - {label} ({bench}.{name})", f"     - {unit}"]
        lines += [f"     - {printed_figure('lazslew', bench, corner, name):.4g}" for corner in CORNERS]
    lines.append("")
    return "\n".join(lines)


def main():
    try:
        text = document()
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    OUTPUT.write_text(text)
    print(f"characteristics: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
