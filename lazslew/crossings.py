# ------------------------------------------------------------------------------
# crossings.py : short benches at the crossings of the ranges
# ------------------------------------------------------------------------------

import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = Path("signoff/lazslew.toml")
FOLDER   = Path("build/crossings")
COPY     = FOLDER / "lazslew.toml"
RUNS     = FOLDER / "runs"
DOC      = Path("doc/crossings.rst")
SIGNOFF  = "signoff"

BENCHES  = ["fvf", "loop", "iq", "settle_skew", "thd", "noise", "fvf_lp", "loop_lp", "iq_lp", "thd_lp"]

# Start-up and wake-up where the folds are likeliest to latch, strong NMOS
# sinks against weak PMOS push mirrors or the reverse, on 3.0 V
START_BENCHES   = ["powerup", "wake", "latch"]
START_CROSSINGS = ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]
WORKERS  = 4
ATTEMPTS = 2            # runs that print no bench line at all
CAP_S    = 45 * 60      # above signoff's own 30 minutes a bench

# process, supply, temperature, rppd, cap_cmim, hbt (None is typical)
CROSSINGS = [
    ("ff_hot",          "ff", 3.0,  85, "wcs", "bcs", "bcs",
     "ff_cold moved to 85 C and 3.0 V, passives kept"),
    ("ss_cold_swapped", "ss", 3.0, -40, "bcs", "bcs", "wcs",
     "ss_cold with rppd and cap_cmim each at the other extreme"),
    ("tt_wcs",          "tt", 3.3,  27, "wcs", "wcs", None,
     "typical devices, both passives at wcs"),
    ("tt_bcs",          "tt", 3.3,  27, "bcs", "bcs", None,
     "typical devices, both passives at bcs"),
    ("sf_cold",         "sf", 3.0, -40, None,  None,  None,
     "slow NMOS, fast PMOS, cold"),
    ("sf_hot",          "sf", 3.0,  85, "bcs", "wcs", None,
     "slow NMOS, fast PMOS, hot, passives of ss_hot"),
    ("fs_cold",         "fs", 3.0, -40, None,  None,  None,
     "fast NMOS, slow PMOS, cold"),
    ("fs_hot",          "fs", 3.0,  85, "bcs", "wcs", None,
     "fast NMOS, slow PMOS, hot, passives of ss_hot"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR   = re.compile(rf"(\w+)=({NUMBER})")


class CrossingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_config(path, root=ROOT):
    """Rows and corners of a configuration with its includes, in file order."""
    data = tomllib.loads((root / path).read_text())
    corners, specs = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more = read_config(Path(name), root)
        corners += more["corners"]
        specs += more["specs"]
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    return {"corners": corners, "specs": specs, "benches": data.get("bench", [])}


def corner_table(name, process, vdd, temp, res, cap, hbt):
    lines = ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}",
             f"temp    = {temp}"]
    for key, value in (("res", res), ("cap", cap), ("hbt", hbt)):
        if value:
            lines.append(f'{key:<7} = "{value}"')
    return "\n".join(lines)


def scratch_copy(text, crossings=CROSSINGS):
    """The configuration's text with the crossings appended as corners."""
    rule = "# " + "-" * 78
    tables = [corner_table(*crossing[:7]) for crossing in crossings]
    return (text.rstrip() + "\n\n" + rule + "\n# Crossings, added by lazslew/crossings.py\n" + rule + "\n\n"
            + "\n\n".join(tables) + "\n")


# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

@dataclass
class Figure:
    bench:   str
    name:    str
    value:   float
    unit:    str = ""
    limit:   str = ""
    rows:    str = ""
    status:  str = "no limit"
    stretch: str = ""


def read_figures(bench, corner, output):
    """Figures of the line 'BENCH CORNER: a=1, b=2' that signoff sim prints, or CrossingError."""
    head = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if not lines:
        raise CrossingError(f"no line '{head} ...' in the output")
    if len(lines) > 1:
        raise CrossingError(f"{len(lines)} lines '{head} ...' in the output")
    body = lines[0][len(head):].strip()
    figures = {}
    for piece in body.split(", "):
        found = PAIR.fullmatch(piece.strip())
        if not found:
            raise CrossingError(f"unparsed: {body}")
        name, value = found.group(1), float(found.group(2))
        if name in figures:
            raise CrossingError(f"{name} printed twice")
        if not math.isfinite(value):
            raise CrossingError(f"{name} is {value}")
        figures[name] = value
    return figures


def expected(bench, specs):
    return sorted({spec["figure"].split(".", 1)[1] for spec in specs
                   if spec["figure"].split(".", 1)[0] == bench})


def bound(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def holds(spec, value):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and value < low:
        return False
    if high is not None and value > high:
        return False

    # Same rule as signoff: a lone positive max met only by a negative figure is a miss.
    if low is None and high is not None and high >= 0 and value < 0:
        return False
    return True


def judge(bench, corner, figures, specs):
    """One Figure for each printed value, judged by the rows that hold at this corner."""
    judged = []
    for name, value in figures.items():
        rows = [spec for spec in specs if spec["figure"] == f"{bench}.{name}" and "samples" not in spec]
        gating = [spec for spec in rows if not spec.get("stretch")]
        stretch = [spec for spec in rows if spec.get("stretch")]
        figure = Figure(bench, name, value, unit=next((spec.get("unit", "") for spec in rows), ""))
        here = [spec for spec in gating if corner in spec.get("corners", [corner])]
        elsewhere = [spec for spec in gating if spec not in here]

        if here:
            figure.limit = "; ".join(bound(spec) for spec in here)
            figure.rows = ", ".join(spec["name"] for spec in here)
            figure.status = "met" if all(holds(spec, value) for spec in here) else "missed"
        elif elsewhere:
            figure.limit = "; ".join(f"{bound(spec)} ({', '.join(spec['corners'])} only)" for spec in elsewhere)
            figure.rows = ", ".join(spec["name"] for spec in elsewhere)
            within = all(holds(spec, value) for spec in elsewhere)
            figure.status = "not judged, within" if within else "not judged, beyond"
        if stretch:
            figure.stretch = "; ".join(f"{bound(spec)}, {'met' if holds(spec, value) else 'missed'}"
                                       for spec in stretch)
        judged.append(figure)
    return judged


def check_run(bench, corner, output, specs):
    """(Figures, reason) of one run's output; a reason means the run failed."""
    try:
        figures = read_figures(bench, corner, output)
    except CrossingError as error:
        return [], str(error)
    missing = [name for name in expected(bench, specs) if name not in figures]
    judged = judge(bench, corner, figures, specs)
    if missing:
        return judged, "missing figure " + ", ".join(f"{bench}.{name}" for name in missing)
    return judged, ""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    bench:    str
    corner:   str
    command:  list
    folder:   Path
    figures:  list = field(default_factory=list)
    reason:   str = ""
    made:     bool = True
    attempts: int = 0
    netlist:  str = ""
    seconds:  float = 0.0


def netlist_of(folder, bench, corner):
    """Which lazslew_core the run simulated, from the cells.spice that signoff wrote."""
    found = sorted((folder / "spec" / bench).glob(f"{corner}*/cells.spice"))
    if not found:
        return "unknown (no cells.spice)"
    text = found[0].read_text()
    if re.search(r"(?m)^\*\s*lazslew_core, extracted", text):
        return "extracted"
    if re.search(r"(?m)^\.subckt\s+lazslew_core\b", text):
        return "schematic"
    return "unknown"


def simulate(run, specs):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = run.folder.with_suffix(".log")
    output = ""
    while run.attempts < ATTEMPTS:
        run.attempts += 1
        shutil.rmtree(run.folder, ignore_errors=True)
        started = _clock()
        try:
            done = subprocess.run(run.command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                  timeout=CAP_S)
            output = done.stdout + done.stderr
            code = done.returncode
        except subprocess.TimeoutExpired as timeout:
            output = _text(timeout.stdout) + _text(timeout.stderr)
            code = None
        except OSError as error:
            run.made, run.reason = False, f"could not start: {error}"
            return run
        run.seconds = _clock() - started
        log.write_text(output)

        if code is None:
            run.reason = f"time-out after {CAP_S // 60} minutes"
            continue
        if code == 2 or "SIGNOFF ERROR" in output:
            error = next((line for line in output.splitlines() if "SIGNOFF ERROR" in line), f"exit {code}")
            run.made, run.reason = False, error.strip()
            return run
        if not any(line.startswith(f"{run.bench} {run.corner}:") for line in output.splitlines()):
            run.reason = f"exit {code}, no bench line: " + " | ".join(output.strip().splitlines()[-3:])
            continue

        run.made = True
        run.figures, run.reason = check_run(run.bench, run.corner, output, specs)
        run.netlist = netlist_of(run.folder, run.bench, run.corner)
        return run

    run.netlist = netlist_of(run.folder, run.bench, run.corner)
    return run


def _clock():
    return os.times().elapsed


def _text(data):
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0] or ' '}")
        lines += [f"     - {cell if cell != '' else ' '}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def title(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def literal(text):
    return f"``{text}``"


def value_text(value):
    return f"{value:.5g}"


def run_status(run):
    if not run.made:
        return "not made"
    if run.reason:
        return "failed"
    if any(figure.status == "missed" for figure in run.figures):
        return "missed"
    if not any(figure.status == "met" for figure in run.figures):
        return "not judged"
    return "met"


def document(runs, corners, elapsed):
    by_name = {corner["name"]: corner for corner in corners}
    parts = [".. Generated by `make crossings` (lazslew/crossings.py). Edit the script, not this file.\n",
             title("lazslew crossings", "="),
             "This page is generated by ``make crossings`` (lazslew/crossings.py) and is overwritten on each "
             "run.\n",
             "The lock's four corners (tt, ss_cold, ss_hot and ff_cold) are what CI runs. Each block's "
             "shortest bench is also run once at the crossings that the supply and temperature ranges "
             "allow, to find a combination of process, passives, supply and temperature that the four "
             "corners miss. fvf, loop, iq and thd also run with lp held high (fvf_lp, loop_lp, iq_lp and "
             "thd_lp), since the low-power mode moves every bias current. "
             "The corners are added to a scratch copy of signoff/lazslew.toml "
             f"({COPY}), which keeps every other key. lazslew_core and lazslew_bias have their layout keys "
             "there, so both are simulated as extracted from build/gds. "
             "Each run is one nominal simulation (``--samples 0``, seed 1) with one ngspice thread.\n"]
    others = [run for run in runs if run.netlist != "extracted"]
    if others:
        parts.append("The following runs did not simulate the extracted core, according to their cells.spice: "
                     + ", ".join(f"{run.bench} at {run.corner} ({run.netlist or 'none'})" for run in others)
                     + ".\n")
    else:
        parts.append("The cells.spice of every run folder confirms that the extracted lazslew_core was "
                     "simulated.\n")

    # corners
    parts.append(title("1. Corners", "-"))
    parts.append("The crossings are defined in the table below, where an empty passive means the kit's "
                 "typical section.\n")
    rows = []
    for name, process, vdd, temp, res, cap, hbt, about in CROSSINGS:
        rows.append([name, process, f"{vdd:.1f}", f"{temp:g}", res or "typ", cap or "typ", hbt or "typ", about])
    parts.append(list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "rppd", "cap_cmim", "hbt",
                             "Reason"], rows, [14, 8, 8, 10, 7, 8, 6, 30]))
    swapped = by_name.get("ss_cold", {})
    parts.append(f"The lock's ss_cold has rppd at {swapped.get('res', 'typ')} and cap_cmim at "
                 f"{swapped.get('cap', 'typ')}. Exchanging those two settings with each other would "
                 "leave the corner unchanged, so \"swapped\" is taken to mean that each passive goes to its "
                 "other extreme (low R and low C). ff_hot keeps the passives of ff_cold (high R, low C), "
                 "the stability case, and only its temperature and supply are crossed. The sf and fs "
                 "corners have no counterpart in the lock. Cold, they keep typical passives. Hot, they take "
                 "the passives of ss_hot (low R and high C), where the loop gain and THD are worst. The kit "
                 "has no sf or fs section for its diodes, so signoff takes dio_tt there.\n")

    # summary
    parts.append(title("2. Summary", "-"))
    counts = {}
    for run in runs:
        counts[run_status(run)] = counts.get(run_status(run), 0) + 1
    summary = ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))
    parts.append(f"{len(runs)} runs were made in {elapsed / 60:.1f} minutes ({summary}). A run is met when "
                 "every figure that a row judges at that corner holds its limit, missed when one does not, "
                 "and failed when the simulation or its output could not be read. Rows with a corners list "
                 "judge nothing at a crossing, and their figure is marked as not judged. Mismatch rows "
                 "(samples) do not apply to a nominal run. Stretch rows are shown apart and gate nothing.\n")
    parts.append("The outcome of each bench at each crossing is given in the table below. The power-up, "
                 "wake-up and latched-state benches (" + ", ".join(START_BENCHES) + ") run at the sf and fs "
                 "crossings only, where the cross-coupled NMOS sinks and the PMOS push mirrors of the folds "
                 "are furthest apart in strength.\n")
    names = [crossing[0] for crossing in CROSSINGS]
    grid = []
    for bench in BENCHES + START_BENCHES:
        cells = []
        for name in names:
            found = [run_status(run) for run in runs if run.bench == bench and run.corner == name]
            cells.append(found[0] if found else "not run")
        grid.append([bench] + cells)
    parts.append(list_table(["Bench"] + names, grid, [10] + [9] * len(names)))

    problems = [run for run in runs if run_status(run) not in ("met", "not judged")]
    if problems:
        parts.append("The runs that are not met are listed below.\n")
        lines = []
        for run in problems:
            if run.reason:
                lines.append(f"- {run.bench} at {run.corner}: {run_status(run)}, {run.reason}.")
            for figure in run.figures:
                if figure.status == "missed":
                    lines.append(f"- {run.bench} at {run.corner}: {run.bench}.{figure.name} = "
                                 f"{value_text(figure.value)} {figure.unit}, {figure.limit} ({figure.rows}).")
        parts.append("\n".join(lines) + "\n")

    stretched = [(run, figure) for run in runs for figure in run.figures if "missed" in figure.stretch]
    if stretched:
        parts.append("Stretch rows gate nothing, and they are missed by "
                     + ", ".join(f"{run.bench}.{figure.name} at {run.corner} ({value_text(figure.value)} "
                                 f"{figure.unit})" for run, figure in stretched) + ".\n")

    # figures
    parts.append(title("3. Figures", "-"))
    parts.append("Every figure that each run printed is listed in the table below, with the limit of the row "
                 "that judges it.\n")
    rows = []
    for run in runs:
        if not run.figures:
            rows.append([run.bench, run.corner, "(none)", "", "", "", "", run_status(run), ""])
        for figure in run.figures:
            rows.append([run.bench, run.corner, figure.name, value_text(figure.value), figure.unit, figure.limit,
                         figure.rows, figure.status, figure.stretch])
    parts.append(list_table(["Bench", "Corner", "Figure", "Value", "Unit", "Limit", "Row", "Status", "Stretch"],
                            rows, [9, 12, 12, 9, 6, 16, 14, 10, 12]))

    # runs
    parts.append(title("4. Runs", "-"))
    parts.append("Each run is listed in the table below with the command that made it from the project's root, "
                 "its folder and the lazslew_core netlist that it simulated (read from the run's cells.spice). "
                 "The output of signoff is kept next to each folder as a .log file.\n")
    rows = []
    for run in runs:
        rows.append([run.bench, run.corner, literal(shlex.join(run.command)), literal(str(run.folder)),
                     run.netlist or "none", str(run.attempts), f"{run.seconds:.0f}",
                     run_status(run) + (f" ({run.reason})" if run.reason else "")])
    parts.append(list_table(["Bench", "Corner", "Command", "Folder", "Core", "Attempts", "Time (s)", "Outcome"],
                            rows, [8, 10, 34, 20, 8, 6, 6, 18]))
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    os.chdir(ROOT)
    if shutil.which(SIGNOFF) is None:
        print(f"crossings: {SIGNOFF} is not on the path", file=sys.stderr)
        return 1

    # scratch configuration
    FOLDER.mkdir(parents=True, exist_ok=True)
    COPY.write_text(scratch_copy(CONFIG.read_text()))
    checked = subprocess.run([SIGNOFF, "validate", str(COPY)], capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"crossings: signoff validate {COPY} failed\n{checked.stdout}{checked.stderr}", file=sys.stderr)
        return 1
    config = read_config(COPY)
    names = {corner["name"] for corner in config["corners"]}
    missing = [crossing[0] for crossing in CROSSINGS if crossing[0] not in names]
    benches = {bench["name"] for bench in config["benches"]}
    missing += [bench for bench in BENCHES + START_BENCHES if bench not in benches]
    missing += [name for name in START_CROSSINGS if name not in names]
    if missing:
        print(f"crossings: {', '.join(missing)} missing from {COPY}", file=sys.stderr)
        return 1

    # runs, at most four at once
    RUNS.mkdir(parents=True, exist_ok=True)
    runs = []
    plan = [(bench, crossing[0]) for bench in BENCHES for crossing in CROSSINGS]
    plan += [(bench, name) for bench in START_BENCHES for name in START_CROSSINGS]
    for bench, corner in plan:
        folder = RUNS / f"{bench}_{corner}"
        command = [SIGNOFF, "sim", str(COPY), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
        runs.append(Run(bench, corner, command, folder))
    started = _clock()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(lambda run: simulate(run, config["specs"]), runs):
            print(f"crossings: {run.bench} at {run.corner}: {run_status(run)}"
                  + (f", {run.reason}" if run.reason else ""), flush=True)
    elapsed = _clock() - started

    DOC.write_text(document(runs, config["corners"], elapsed))
    print(f"crossings: {DOC} written, {len(runs)} runs in {elapsed / 60:.1f} minutes")
    return 0 if all(run.made for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
