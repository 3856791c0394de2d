# ------------------------------------------------------------------------------
# records.py : coherent FFT and INL ramp on the fitted model
# ------------------------------------------------------------------------------

import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime
from pathlib import Path

import numpy as np

from lazslew.crossings import CrossingError, read_config, read_figures
from lazslew.linearity import BITS, RANGE_LOW, RANGE_SPAN, LinearityError, code_levels, lsb, ramp_inl
from lazslew.netlist import NGSPICE_ERROR
from lazslew.spectrum import (HARMONICS, SpectrumError, coherent_figures, coherent_samples, coherent_spectrum,
                              difference_dbc, periodic_residual)
from lazslew.waveform import WaveformError, read_waveform

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = Path("signoff/lazslew.toml")
FOLDER    = Path("build/records")
DOC       = Path("doc/long_records.rst")
FFT_PLOT  = Path("doc/fft_tt.png")
INL_PLOT  = Path("doc/inl.png")
BODY      = Path("benches/settle_body.spice")
SIGNOFF   = "signoff"
NGSPICE   = "ngspice"
CORNERS   = ["tt", "ss_hot", "ff_cold"]
RUN_CAP_S = 30 * 60

# what the fit is made from, watched for changes during a run
MODEL_SOURCES = [Path("model/lazslew.va"), Path("build/model/lazslew.osdi"), Path("benches/model.py"),
                 Path("lazslew/model_fit.py"), Path("benches/settle_body.spice"), Path("benches/settle_step.spice")]

# coherent record
POINTS         = 16384
RATE           = 1e6            # S/s
CYCLES         = 821            # prime, so 50.11 kHz
SINE_OFFSET    = 1.0            # V
SINE_AMPLITUDE = 0.5            # V
LEAD_IN        = 100e-6         # s
STEP_MAX       = 20e-9          # s
CHECK_POINTS   = 2048
CHECK_CYCLES   = 103            # prime, so 50.29 kHz
NOISE_LOW      = 1e3            # Hz
NOISE_HIGH     = 100e6          # Hz
MARGIN_DB      = 20             # numerical checks below the largest spur

# ramp
RAMP_START     = 0.35           # V
RAMP_STOP      = 1.65           # V
RAMP_TIME      = 13e-3          # s
RAMP_STEP      = 100e-9         # s
RAMP_AGREEMENT = 0.002          # LSB, between the step and its half

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(RuntimeError):
    pass


@dataclass
class Fit:
    corner:   str
    command:  list
    figures:  dict
    header:   Path
    model:    Path
    init:     Path
    core:     str
    netlists: str


@dataclass
class Row:
    corner:   str
    fit:      Fit = None
    figures:  dict = field(default_factory=dict)
    commands: list = field(default_factory=list)
    reason:   str = ""
    seconds:  float = 0.0
    extra:    dict = field(default_factory=dict)


@dataclass
class Target:
    started:  str
    minutes:  float
    sources:  dict
    changed:  list


def frequency(cycles=CYCLES, points=POINTS, rate=RATE):
    return cycles * rate / points


# ------------------------------------------------------------------------------
# Processes
# ------------------------------------------------------------------------------

def execute(command, folder, log):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=RUN_CAP_S)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{shlex.join(command)} timed out after {RUN_CAP_S // 60} minutes") from None
    except OSError as error:
        raise RecordError(f"{command[0]} could not start ({error.strerror})") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    return done.returncode, output


def fingerprint(paths):
    """Leading digits of the SHA-256 of each file, or 'missing'."""
    found = {}
    for path in paths:
        try:
            found[str(path)] = hashlib.sha256((ROOT / path).read_bytes()).hexdigest()[:12]
        except OSError:
            found[str(path)] = "missing"
    return found


def last_lines(output, count=2):
    lines = [line.strip() for line in output.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


def signoff_sim(bench, corner, folder, options=(), commands=None):
    """Figures that one signoff sim of a bench prints, with its command."""
    command = [SIGNOFF, "sim", str(CONFIG), bench, "--corner", corner, *options, "--out", str(folder)]
    if commands is not None:
        commands.append(shlex.join([Path(command[0]).name, *command[1:]]))
    code, output = execute(command, ROOT, folder.with_suffix(".log"))
    if code != 0:
        raise RecordError(f"{shlex.join(command)} exited {code}: {last_lines(output)}")
    try:
        return command, read_figures(bench, corner, output)
    except CrossingError as error:
        raise RecordError(f"{shlex.join(command)}: {error}") from None


def cell_view(cells, cell="lazslew_core"):
    """How the run's cells.spice holds a cell, extracted or schematic."""
    try:
        text = cells.read_text()
    except OSError:
        raise RecordError(f"{cells} is missing, so the simulated {cell} is unknown") from None
    if re.search(rf"(?m)^\*\s*{cell}, extracted", text):
        return "extracted"
    if re.search(rf"(?m)^\.subckt\s+{cell}\b", text):
        return "schematic"
    raise RecordError(f"{cells} holds no {cell}")


def netlist_view(cells):
    return f"{cell_view(cells)} core, lazslew_bias {cell_view(cells, 'lazslew_bias')}"


def fit_model(corner, folder, commands=None):
    folder = folder / "fit"
    command, figures = signoff_sim("model", corner, folder, commands=commands)
    if "settle_diff_pct" not in figures:
        raise RecordError(f"the model fit at {corner} printed no settle_diff_pct")

    spec = folder / "spec" / "model" / corner
    header, model, init = spec / "header.spice", spec / "lazslew_model.spice", folder / "spice" / ".spiceinit"
    for path in (header, model, init):
        if not path.is_file():
            raise RecordError(f"the model fit at {corner} left no {path}")
    for name in ("lazslew_model", "lazslew"):
        if not re.search(rf"(?m)^\.subckt\s+{name}\s+vdd\s+vss\s+ibias\s+pd\s+in\s+out\s*$", model.read_text()):
            raise RecordError(f"{model} holds no subcircuit {name} (vdd vss ibias pd in out)")
    cells = spec / "cells.spice"
    return Fit(corner, command, figures, header.resolve(), model.resolve(), init, cell_view(cells),
               netlist_view(cells))


def ngspice(fit, folder, name, text, commands=None):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    # ngspice reads its init from the working folder only
    shutil.copy(fit.init, folder / ".spiceinit")
    command = [NGSPICE, "-b", deck.name]
    if commands is not None:
        commands.append(f"cd {folder} && {Path(NGSPICE).name} -b {deck.name}")
    code, output = execute(command, folder, folder / f"{name}.log")
    error = NGSPICE_ERROR.search(output)
    if code != 0 or error:
        line = output[error.start():].splitlines()[0].strip() if error else f"exit {code}"
        raise RecordError(f"ngspice failed on {deck}: {line}")
    return output


def printed(output, name):
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", output)
    if len(values) != 1:
        raise RecordError(f"ngspice printed {name} {len(values)} times, once expected")
    value = float(values[0])
    if not math.isfinite(value):
        raise RecordError(f"ngspice printed {name} = {value}")
    return value


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(title, fit, source, control):
    return f"""lazslew model, {title}
.include {fit.header}
.include {fit.model}
.include {ROOT / BODY}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* source
vsrc   src   0      {source}

.control
set wr_singlescale
set wr_vecnames
{control}.endc

.end
"""


def sine_deck(fit, points, cycles, step, record, noise):
    # The noise analysis runs ahead of the save, which would leave it with no outputs.
    noise_lines = f"""
* noise at the capacitor, integrated
noise v(hold) vsrc dec 50 {NOISE_LOW:g} {NOISE_HIGH:g}
setplot noise2
echo hold_noise_vrms = $&onoise_total
""" if noise else ""
    stop = LEAD_IN + (points + 1) / RATE
    return deck(f"coherent record of {points} samples at {fit.corner}", fit,
                f"dc {SINE_OFFSET} ac 1 sin({SINE_OFFSET} {SINE_AMPLITUDE} {frequency(cycles, points):.15g})",
                f"""{noise_lines}
* record on the capacitor
save v(hold)
tran 1u {stop:.9g} 0 {step:.6g}
wrdata {record} v(hold)
""")


def ramp_deck(fit, step, record):
    return deck(f"slow ramp at {fit.corner}", fit,
                f"pwl(0 {RAMP_START} {RAMP_TIME:.6g} {RAMP_STOP})",
                f"""save v(src) v(hold)
tran {step:.6g} {RAMP_TIME:.6g} 0 {step:.6g}
wrdata {record} v(src) v(hold)
""")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def sine_record(path, points, cycles):
    """Time, v(hold) and the coherent samples of a record."""
    wave = read_waveform(path, ["v(hold)"])
    samples = coherent_samples(wave["time"], wave["v(hold)"], LEAD_IN, RATE, points)
    return wave["time"], wave["v(hold)"], samples


def ramp_record(path):
    wave = read_waveform(path, ["v(src)", "v(hold)"])
    return ramp_inl(wave["v(src)"], wave["v(hold)"])


def spur_order(spur_bin, cycles=CYCLES, points=POINTS, orders=50):
    """The harmonic that folds onto a bin, or None."""
    for order in range(2, orders + 1):
        folded = (order * cycles) % points
        if min(folded, points - folded) == spur_bin:
            return order
    return None


# ------------------------------------------------------------------------------
# FFT
# ------------------------------------------------------------------------------

def fit_row(row, folder):
    row.fit = fit_model(row.corner, folder, row.commands)
    row.figures["settle_diff_pct"] = row.fit.figures["settle_diff_pct"]


def fft_corner(row, folder):
    fit_row(row, folder)

    # record and noise
    output = ngspice(row.fit, folder / "record", "fft",
                     sine_deck(row.fit, POINTS, CYCLES, STEP_MAX, "fft.txt", noise=True), row.commands)
    noise = printed(output, "hold_noise_vrms")
    time, hold, samples = sine_record(folder / "record" / "fft.txt", POINTS, CYCLES)
    result = coherent_figures(samples, CYCLES, HARMONICS, noise ** 2)
    residual = periodic_residual(time, hold, LEAD_IN, 1 / frequency())
    row.extra.update(result=result, samples=samples)
    row.figures.update({
        "thd_dbc":        result.thd_dbc,
        "sfdr_dbc":       result.sfdr_dbc,
        "spur_khz":       result.spur_bin * RATE / POINTS / 1e3,
        "spur_order":     spur_order(result.spur_bin),
        "sndr_db":        result.sndr_db,
        "sndr_record_db": coherent_figures(samples, CYCLES, HARMONICS).sndr_db,
        "noise_uvrms":    noise * 1e6,
        "carrier_vpp":    2 * math.sqrt(2 * result.carrier),
        "residual_dbc":   20 * math.log10(max(residual, 1e-300) / math.sqrt(2 * result.carrier)),
    })

    # same record shorter, at the step and at half of it
    checks = []
    for name, step in (("check", STEP_MAX), ("check_half", STEP_MAX / 2)):
        ngspice(row.fit, folder / "record", name,
                sine_deck(row.fit, CHECK_POINTS, CHECK_CYCLES, step, f"{name}.txt", noise=False), row.commands)
        checks.append(sine_record(folder / "record" / f"{name}.txt", CHECK_POINTS, CHECK_CYCLES)[2])
    short = coherent_figures(checks[0], CHECK_CYCLES)
    row.figures.update({
        "step_dbc":       difference_dbc(checks[0], checks[1], short.carrier),
        "short_thd_dbc":  short.thd_dbc,
        "short_half_dbc": coherent_figures(checks[1], CHECK_CYCLES).thd_dbc,
        "short_spur_dbc": -short.sfdr_dbc,
    })

    # transistors, thd row
    _, thd_row = signoff_sim("thd", row.corner, folder / "thd_row", ["--samples", "0"], row.commands)
    if "thd_dbc" not in thd_row:
        raise RecordError(f"the thd row at {row.corner} printed no thd_dbc")
    row.figures.update({
        "thd_row_dbc":    thd_row["thd_dbc"],
        "thd_row_view":   netlist_view(folder / "thd_row" / "spec" / "thd" / row.corner / "cells.spice"),
        "thd_diff_db":    result.thd_dbc - thd_row["thd_dbc"],
    })

    # numerical floor
    problems = []
    if row.figures["step_dbc"] > -short.sfdr_dbc - MARGIN_DB:
        problems.append(f"halving the step moves the short record by {row.figures['step_dbc']:.1f} dBc, less "
                        f"than {MARGIN_DB} dB below its largest spur at {-short.sfdr_dbc:.1f} dBc")
    if row.figures["residual_dbc"] > -result.sfdr_dbc - MARGIN_DB:
        problems.append(f"the start-up leaves {row.figures['residual_dbc']:.1f} dBc over one period at the "
                        f"window start, less than {MARGIN_DB} dB below the largest spur")
    if problems:
        raise RecordError("; ".join(problems))


# ------------------------------------------------------------------------------
# INL
# ------------------------------------------------------------------------------

def inl_corner(row, folder):
    fit_row(row, folder)

    results = []
    for name, step in (("ramp", RAMP_STEP), ("ramp_half", RAMP_STEP / 2)):
        ngspice(row.fit, folder / "record", name, ramp_deck(row.fit, step, f"{name}.txt"), row.commands)
        results.append(ramp_record(folder / "record" / f"{name}.txt"))
    result, half = results
    agreement = float(np.max(np.abs(result.deviations - half.deviations)))
    row.extra["result"] = result

    row.figures.update({
        "inl_lsb":         result.inl_lsb,
        "level_v":         result.level,
        "gain_error_pct":  (result.gain - 1) * 100,
        "step_lsb":        agreement,
    })
    if agreement > RAMP_AGREEMENT:
        raise RecordError(f"halving the step moves the INL by {agreement:.4f} LSB, more than {RAMP_AGREEMENT} LSB")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

SECTIONS = ["fft", "inl"]


def title(text, mark):
    return f"{text}\n{mark * len(text)}\n"


def table(header, rows):
    """Simple reStructuredText table with aligned columns."""
    cells = [[str(cell) or "none" for cell in row] for row in [header] + rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def begin_mark(name):
    return f".. begin section {name}"


def end_mark(name):
    return f".. end section {name}"


def split_sections(text):
    """Body of each marked section of an earlier page, by name."""
    found = {}
    for name in SECTIONS:
        pattern = rf"(?ms)^{re.escape(begin_mark(name))}\n(.*?)^{re.escape(end_mark(name))}$"
        match = re.search(pattern, text)
        if match:
            found[name] = match.group(1)
    return found


def merge(old_text, name, body):
    """The whole page with one section replaced and the others kept from old_text."""
    sections = split_sections(old_text or "")
    sections[name] = body.rstrip("\n") + "\n"
    parts = [preamble()]
    for section in SECTIONS:
        parts.append(begin_mark(section) + "\n\n" + sections.get(section, "\n" + placeholder(section)).lstrip("\n")
                     + "\n" + end_mark(section) + "\n")
    return "\n".join(parts)


def placeholder(name):
    heading = {"fft": "2. Coherent FFT", "inl": "3. Integral nonlinearity"}[name]
    target = {"fft": "make fft", "inl": "make inl"}[name]
    return title(heading, "-") + f"\nThis section has not been generated yet. ``{target}`` writes it.\n"


def corner_rows():
    try:
        corners = {corner["name"]: corner for corner in read_config(CONFIG)["corners"]}
    except (OSError, ValueError, KeyError):
        corners = {}
    rows = []
    for name in CORNERS:
        corner = corners.get(name, {})
        rows.append([name, corner.get("process", "?"), f"{corner['vdd']:.1f}" if "vdd" in corner else "?",
                     f"{corner['temp']:g}" if "temp" in corner else "?", corner.get("res", "typ"),
                     corner.get("cap", "typ")])
    return rows


def preamble():
    return "\n".join([
        ".. Generated by make fft and make inl (build/venv/bin/python -m lazslew.records fft or inl). Each",
        ".. target rewrites its own section. Edit lazslew/records.py, not this file.",
        "",
        title("lazslew long records", "="),
        "The coherent spectrum and the integral nonlinearity of lazslew need records of milliseconds, which "
        "are too long for the transistors in CI. They are run on the behavioural model (model/lazslew.va, "
        "compiled by OpenVAF), fitted at each corner to block benches of the transistors. Every figure on this "
        "page is therefore of the model view. The model card of a corner comes from "
        "``signoff sim signoff/lazslew.toml model --corner CORNER``, which fits the parameters to lazslew_core "
        "as extracted from its layout, with lazslew_bias as its schematic, and which prints the fit's own "
        "settling agreement (model.settle_diff_pct) that is given with each record.",
        "",
        "The fitted subcircuit lazslew_model stands in for lazslew on the testbench of the thd and settle "
        "rows. The source drives the input through 10 kOhm, the output drives the 4 pF cap_cmim through "
        "sample_switch held closed, and 5 uA is fed into ibias. The records are taken on the capacitor "
        "(v(hold)). Each target runs the fit again at every corner before its record, so that no figure "
        "depends on an earlier run.",
        "",
        "This page is generated. ``make fft`` rewrites section 2 and ``make inl`` rewrites section 3.",
        "",
        title("1. Corners", "-"),
        "The records run at the typical corner and at the two extreme corners of the lock, which are given "
        "in the table below.",
        "",
        table(["Corner", "Process", "Supply (V)", "Temperature (C)", "rppd", "cap_cmim"], corner_rows()),
    ])


def value(number, digits=1):
    return "failed" if number is None else f"{number:.{digits}f}"


def tiny(number):
    return "failed" if number is None else f"{number:.1e}"


def outcome(row):
    return "recorded" if not row.reason else "failed"


def run_lines(command, rows, target):
    lines = [f"The section was written by ``{command}`` (``build/venv/bin/python -m lazslew.records "
             f"{command.split()[-1]}``), which was started on {target.started} and took {target.minutes:.1f} "
             "minutes. The model was built from the files below, given by the first 12 hexadecimal digits of "
             "their SHA-256 at the start of the run.", "",
             table(["File", "SHA-256"], [[name, digest] for name, digest in target.sources.items()])]
    if target.changed:
        lines += ["The following files changed while the target ran, so the corners may not share one model, "
                  "and the target exited non-zero: " + ", ".join(target.changed) + ".", ""]
    lines += ["The runs of each corner are listed below in their order, from the project's root, and their "
              "folders hold the decks, logs and records.", ""]
    for row in rows:
        lines.append(f"{row.corner} ({row.seconds / 60:.1f} minutes):")
        lines.append("")
        lines += [f"- ``{command}``" for command in row.commands] or ["- no run was made"]
        lines.append("")
    return lines


def failure_lines(rows):
    failed = [row for row in rows if row.reason]
    if not failed:
        return []
    return ["The records that failed are listed below, and the target exited non-zero.", ""] + [
        f"- {row.corner}: {row.reason.rstrip('.')}." for row in failed] + [""]


def view_text(row):
    if row.fit is None:
        return "model (fit failed)"
    return f"model, fitted at {row.corner} to the {row.fit.netlists}"


def fft_section(rows, target):
    figures = [row.figures for row in rows]
    lines = [title("2. Coherent FFT", "-"),
             f"The source is a sine of {2 * SINE_AMPLITUDE:.1f} Vpp about {SINE_OFFSET:.1f} V at "
             f"{frequency() / 1e3:.3f} kHz, which is {CYCLES} cycles (a prime number) in {POINTS} samples at "
             f"{RATE / 1e6:g} MS/s, next to the 50 kHz of the thd row. The record starts after a lead-in of "
             f"{LEAD_IN * 1e6:g} us, and v(hold) is sampled at exact 1 us instants on a cubic spline through "
             f"the simulator's points. The transient runs with gear integration, reltol of 1e-6 and a time "
             f"step of at most {STEP_MAX * 1e9:g} ns. No window is applied. THD sums harmonics 2 to "
             f"{HARMONICS}, folded into the first Nyquist band. SFDR is the carrier over the largest other bin, "
             "DC excluded, so it is positive.",
             "",
             "The transient of ngspice is noiseless, because its devices are silent in transient. The SNDR "
             "therefore adds to the spurs of the record the noise power at v(hold) from a .noise run of the "
             f"same deck, integrated from {NOISE_LOW / 1e3:g} kHz to {NOISE_HIGH / 1e6:g} MHz. The sampled noise "
             "folds into the first Nyquist band, so all of it counts. This part of the SNDR is an estimate "
             "from .noise, not a measurement of the record. The 10 kOhm source resistor is noiseless, as in "
             "the noise row.",
             "",
             title("2.1 Figures", "~"),
             "The table below gives the figures of each corner, with the thd row of the transistors at the "
             "same corner (``signoff sim signoff/lazslew.toml thd --corner CORNER --samples 0``, nominal, "
             "no mismatch samples) and the difference of the model's THD from it.",
             "",
             table(["Corner", "THD (dBc)", "SFDR (dBc)", "SNDR (dB)", "thd row (dBc)", "Difference (dB)",
                    "settle_diff_pct", "Outcome"],
                   [[row.corner, value(f.get("thd_dbc")), value(f.get("sfdr_dbc")), value(f.get("sndr_db")),
                     value(f.get("thd_row_dbc")), value(f.get("thd_diff_db"), 2), value(f.get("settle_diff_pct"), 3),
                     outcome(row)] for row, f in zip(rows, figures)]),
             "The view of each corner is given in the table below, that of the thd row as read from the "
             "cells.spice of its run.",
             "",
             table(["Corner", "Record", "thd row"],
                   [[row.corner, view_text(row),
                     f"transistors, {row.figures['thd_row_view']}"
                     if "thd_row_view" in row.figures else "failed"] for row in rows])]

    done = [row for row in rows if "thd_diff_db" in row.figures]
    if done:
        differences = [row.figures["thd_diff_db"] for row in done]
        lower = all(difference < 0 for difference in differences)
        higher = all(difference > 0 for difference in differences)
        low, high = min(map(abs, differences)), max(map(abs, differences))
        span = f"{low:.2f} dB" if f"{low:.2f}" == f"{high:.2f}" else f"{low:.2f} to {high:.2f} dB"
        if lower:
            lines.append(f"The model's THD is lower than that of the transistors by {span}, so the model's "
                         "harmonics are optimistic and the thd row on the extracted core stays the figure "
                         "that counts against the specification's limit.")
        elif higher:
            lines.append(f"The model's THD is higher than that of the transistors by {span}, so the model's "
                         "harmonics are pessimistic.")
        else:
            lines.append(f"The model's THD lies on either side of that of the transistors, by {span}.")
        lines.append("")

    lines += [title("2.2 Spurs and noise", "~"),
              "The table below gives the largest spur and what the SNDR is made of. Noise is the .noise "
              "estimate at v(hold), and the record's SNDR leaves it out.",
              "",
              table(["Corner", "Carrier (Vpp)", "Largest spur (kHz)", "Harmonic", "Noise (uVrms)",
                     "SNDR of the record (dB)", "SNDR (dB)"],
                    [[row.corner, value(f.get("carrier_vpp"), 4), value(f.get("spur_khz"), 2),
                      str(f["spur_order"]) if f.get("spur_order") else ("none" if f else "failed"),
                      value(f.get("noise_uvrms")), value(f.get("sndr_record_db")), value(f.get("sndr_db"))]
                     for row, f in zip(rows, figures)]),
              title("2.3 Numerical floor", "~"),
              f"Two checks show that the simulator's error lies at least {MARGIN_DB} dB below the largest spur. "
              f"A short record ({CHECK_POINTS} samples, {CHECK_CYCLES} cycles, same lead-in) is run at the time "
              f"step of the record and at half of it, and the power of the difference of the two sample sets "
              "is given relative to the carrier. The start-up residual is the largest change of v(hold) over "
              "one period of the source from the start of the window, which is zero once the start-up has "
              "died away. The table below gives both, with the THD of the two short runs.",
              "",
              table(["Corner", "Halved step (dBc)", "Short record spur (dBc)", "Short record THD (dBc)",
                     "At half step (dBc)", "Start-up (dBc)"],
                    [[row.corner, value(f.get("step_dbc")), value(f.get("short_spur_dbc")),
                      value(f.get("short_thd_dbc"), 2), value(f.get("short_half_dbc"), 2),
                      value(f.get("residual_dbc"))] for row, f in zip(rows, figures)]),
              ".. image:: fft_tt.png",
              "   :alt: Spectrum of the coherent record at tt",
              "",
              title("2.4 Runs", "~")]
    lines += run_lines("make fft", rows, target)
    lines += failure_lines(rows)
    return "\n".join(lines)


def inl_section(rows, target):
    figures = [row.figures for row in rows]
    lines = [title("3. Integral nonlinearity", "-"),
             f"The source ramps from {RAMP_START} V to {RAMP_STOP} V in {RAMP_TIME * 1e3:g} ms "
             f"({(RAMP_STOP - RAMP_START) / RAMP_TIME * 1e-3:.2f} V/ms), so the range of {RANGE_LOW} V to "
             f"{RANGE_LOW + RANGE_SPAN} V lies well after the start of the ramp. v(hold) is read against v(src) "
             f"at the middle of each of the {2 ** BITS} codes of the {RANGE_SPAN} V range, by linear "
             "interpolation between the simulator's points. The INL is the largest deviation from the line "
             f"through the first and last code, in LSB of {lsb() * 1e3:.3f} mV, with its sign and the input "
             "level where it lies. The lag of the buffer behind the ramp is constant, so the end-point line "
             f"takes it up with the offset. The time step is at most {RAMP_STEP * 1e9:g} ns, and the "
             f"ramp is run again at half of it, which must move no code by more than {RAMP_AGREEMENT} LSB.",
             "",
             title("3.1 Figures", "~"),
             "The table below gives the figures of each corner. The gain error is that of the end-point "
             "line.",
             "",
             table(["Corner", "INL (LSB)", "Level (V)", "Gain error (%)", "Halved step (LSB)",
                    "settle_diff_pct", "Outcome"],
                   [[row.corner, value(f.get("inl_lsb"), 4), value(f.get("level_v"), 4),
                     value(f.get("gain_error_pct"), 4), tiny(f.get("step_lsb")),
                     value(f.get("settle_diff_pct"), 3), outcome(row)] for row, f in zip(rows, figures)]),
             "The view of each corner is given in the table below.",
             "",
             table(["Corner", "View"], [[row.corner, view_text(row)] for row in rows]),
             ".. image:: inl.png",
             "   :alt: INL against input level at the three corners",
             "",
             title("3.2 Runs", "~")]
    lines += run_lines("make inl", rows, target)
    lines += failure_lines(rows)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot, pyplot.subplots(figsize=(7, 4))


def fft_plot(row, path):
    pyplot, (canvas, axes) = new_plot()
    command = "make fft (python -m lazslew.records fft)"
    core = f"{row.fit.core} core" if row.fit else "core"
    if "result" in row.extra:
        result, samples = row.extra["result"], row.extra["samples"]
        power = coherent_spectrum(samples, CYCLES)
        bins = np.arange(1, power.size)
        levels = 10 * np.log10(np.maximum(power[1:], 1e-300) / result.carrier)
        axes.plot(bins * RATE / POINTS / 1e3, levels, color="tab:blue", linewidth=0.6,
                  label=f"THD {result.thd_dbc:.1f} dBc, SFDR {result.sfdr_dbc:.1f} dBc, "
                        f"SNDR {result.sndr_db:.1f} dB")
        per_bin = 10 * np.log10(result.noise_power / (POINTS / 2) / result.carrier)
        axes.axhline(per_bin, color="tab:red", linewidth=0.8, linestyle="--",
                     label=f"noise from .noise, per bin ({per_bin:.0f} dBc)")
        axes.set_ylim(max(min(levels.min(), per_bin) - 10, -220), 10)
        axes.legend(loc="upper right", fontsize=7)
    else:
        axes.text(0.5, 0.5, f"no record at tt: {row.reason}"[:120], ha="center", va="center", wrap=True,
                  transform=axes.transAxes)
    axes.set_xlim(0, RATE / 2 / 1e3)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Coherent FFT, {POINTS} samples at {RATE / 1e6:g} MS/s, tt\n"
                   f"model fitted to the {core}, {command}", fontsize=9)
    canvas.tight_layout()
    canvas.savefig(path, dpi=90)
    pyplot.close(canvas)


def inl_plot(rows, path):
    pyplot, (canvas, axes) = new_plot()
    cores = sorted({row.fit.core for row in rows if row.fit})
    core = f"{' and '.join(cores)} core" if cores else "core"
    drawn = 0
    for row in rows:
        if "result" in row.extra:
            result = row.extra["result"]
            axes.plot(result.levels, result.deviations, linewidth=0.9,
                      label=f"{row.corner}, INL {result.inl_lsb:+.4f} LSB at {result.level:.3f} V")
            drawn += 1
    if drawn:
        axes.legend(loc="best", fontsize=7)
    failed = [row.corner for row in rows if "result" not in row.extra]
    if failed:
        axes.text(0.02, 0.04, "no record at " + ", ".join(failed), transform=axes.transAxes, fontsize=8)
    axes.set_xlim(RANGE_LOW, RANGE_LOW + RANGE_SPAN)
    axes.set_xlabel("Input level (V)")
    axes.set_ylabel(f"INL (LSB of {lsb() * 1e3:.3f} mV)")
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"INL of a {RAMP_TIME * 1e3:g} ms ramp, end-point line, {2 ** BITS} codes\n"
                   f"model fitted to the {core}, make inl (python -m lazslew.records inl)", fontsize=9)
    canvas.tight_layout()
    canvas.savefig(path, dpi=90)
    pyplot.close(canvas)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

FAILURES = (RecordError, SpectrumError, LinearityError, WaveformError, OSError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in SECTIONS:
        print(f"usage: python -m lazslew.records {'|'.join(SECTIONS)}", file=sys.stderr)
        return 2
    record = argv[0]
    os.chdir(ROOT)
    for tool in (SIGNOFF, NGSPICE):
        if shutil.which(tool) is None:
            print(f"records: {tool} is not on the path", file=sys.stderr)
            return 1

    started = datetime.now().astimezone()
    clock = os.times().elapsed
    sources = fingerprint(MODEL_SOURCES)
    rows = []
    for corner in CORNERS:
        row = Row(corner)
        folder = FOLDER / record / corner
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        begun = os.times().elapsed
        try:
            (fft_corner if record == "fft" else inl_corner)(row, folder)
        except FAILURES as error:
            row.reason = str(error)
        row.seconds = os.times().elapsed - begun
        print(f"records: {record} at {corner}: " + (f"failed, {row.reason}" if row.reason else ", ".join(
            f"{name} = {figure:.5g}" for name, figure in row.figures.items()
            if isinstance(figure, float))), flush=True)
        rows.append(row)
    minutes = (os.times().elapsed - clock) / 60
    after = fingerprint(MODEL_SOURCES)
    target = Target(started.strftime("%Y-%m-%d %H:%M %Z"), minutes, sources,
                    [name for name in sources if after[name] != sources[name]])
    if target.changed:
        print(f"records: {', '.join(target.changed)} changed during the run", file=sys.stderr)

    # page and plots
    if record == "fft":
        body = fft_section(rows, target)
        fft_plot(rows[CORNERS.index("tt")], ROOT / FFT_PLOT)
    else:
        body = inl_section(rows, target)
        inl_plot(rows, ROOT / INL_PLOT)
    old = (ROOT / DOC).read_text() if (ROOT / DOC).is_file() else ""
    (ROOT / DOC).write_text(merge(old, record, body))
    print(f"records: {DOC} section {record} written in {minutes:.1f} minutes")
    return 1 if any(row.reason for row in rows) or target.changed else 0


if __name__ == "__main__":
    sys.exit(main())
