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

from lazslew.crossings import CrossingError, read_figures
from lazslew.linearity import LinearityError, ramp_inl
from lazslew.netlist import NGSPICE_ERROR
from lazslew.spectrum import (HARMONICS, SpectrumError, coherent_figures, coherent_samples, difference_dbc,
                              periodic_residual)
from lazslew.waveform import WaveformError, read_waveform

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = Path("signoff/lazslew.toml")
FOLDER    = Path("build/records")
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
        if not re.search(rf"(?m)^\.subckt\s+{name}\s+vdd\s+vss\s+ibias\s+pd\s+lp\s+in\s+out\s*$", model.read_text()):
            raise RecordError(f"{model} holds no subcircuit {name} (vdd vss ibias pd lp in out)")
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
# Runs
# ------------------------------------------------------------------------------

FAILURES = (RecordError, SpectrumError, LinearityError, WaveformError, OSError)
RECORDS  = {"fft": fft_corner, "inl": inl_corner}


def run(record):
    """Rows of every corner and the facts of the whole target, for one record."""
    os.chdir(ROOT)
    for tool in (SIGNOFF, NGSPICE):
        if shutil.which(tool) is None:
            raise RecordError(f"{tool} is not on the path")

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
            RECORDS[record](row, folder)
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
    return rows, target
