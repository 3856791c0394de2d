# ------------------------------------------------------------------------------
# model.py : fit of the behavioural model, settling against the transistors
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lazslew import model_fit, netlist, post  # noqa: E402
from lazslew.waveform import read_waveform  # noqa: E402

BODY       = ROOT / "benches" / "settle_body.spice"
STEP       = ROOT / "benches" / "settle_step.spice"
PARAMETERS = "lazslew_model.spice"
CARD       = "lazslew_fit"


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

CORE = """\
* supplies and reference
vdd    vdd   0      {{vdd}}
vref   vref  0      {{vdd}}
iref   vref  ibias  5u
xbias  vdd 0 ibias 0 0 nbias         lazslew_bias
xcore  vdd 0 inp inm out nbias 0     lazslew_core

* source through 10 kOhm; inm and out each on a source of their own
vinp   source 0     {source}
rsrc   source inp   10k
vinm   inm   0      {inm}
vout   out   0      {level} ac 0
"""


def core_deck(includes, level, small_signal=False):
    """Open core with inm and out held at one level: class AB sweep, at mid-range also the small signal."""
    low, high = level - model_fit.SWEEP_SPAN, level + model_fit.SWEEP_SPAN
    ac = """
ac dec 20 1k 1g
let gm_real = real(i(vout))
let gm_imag = imag(i(vout))
wrdata transconductance.txt gm_real gm_imag

alter vinp ac 0
alter vout ac 1
ac dec 20 1k 1g
let y_real = real(-i(vout))
let y_imag = imag(-i(vout))
wrdata admittance.txt y_real y_imag
""" if small_signal else ""
    return f"""lazslew core, open, inm and out held at {level:g} V
{includes}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

{CORE.format(source=f"dc {level} ac 1", inm=level, level=level)}
.control
set wr_singlescale
set wr_vecnames

* out current against the differential input, sourcing positive
dc vinp {low:.4g} {high:.4g} 2m
let isource = i(vout)
let isupply = -i(vdd)
wrdata class_ab_{level:g}.txt isource isupply
{ac}.endc

.end
"""


def step_deck(includes, level=model_fit.MID_LEVEL):
    low, high = level - model_fit.SWEEP_SPAN, level + model_fit.SWEEP_SPAN
    source = (f"pwl(0 {level} 100n {level} 102n {high} 400n {high} 402n {level} "
              f"700n {level} 702n {low} 1000n {low} 1002n {level})")
    return f"""lazslew core, open, steps of the input with out held
{includes}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

{CORE.format(source=source, inm=level, level=level)}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1.2u
let isource = i(vout)
wrdata drive_step.txt isource v(inp) v(source)
.endc

.end
"""


def ramp_deck(includes, level):
    """inp and out held at one end of the range, inm stepped 0.6 V inwards and brought back at
    RAMP_RATE, as the feedback brings it back at the end of a full-range step."""
    inwards = level + (model_fit.SWEEP_SPAN if level < model_fit.MID_LEVEL else -model_fit.SWEEP_SPAN)
    back = 120e-9 + model_fit.SWEEP_SPAN / model_fit.RAMP_RATE
    return f"""lazslew core, open, inp and out held at {level:g} V, inm stepped and brought back
{includes}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

{CORE.format(source=f"dc {level}", level=level,
             inm=f"pwl(0 {level} 20n {level} 22n {inwards:g} 120n {inwards:g} {back * 1e9:.4g}n {level})")}
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 200n
let isource = i(vout)
wrdata ramp_{level:g}.txt isource v(inp) v(inm)
.endc

.end
"""


def buffer_deck(includes, view, sweep=True):
    """Unity-gain buffer on the bench load: offset against level, input noise, supply at rest."""
    sweep_lines = f"""
dc vsrc 0.3 1.7 10m
let error = v(out) - v(in)
wrdata offset_{view}.txt error
""" if sweep else ""
    return f"""lazslew buffer at rest, {view}
{includes}
.include {BODY}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

* source at mid-range
vsrc   src   0      dc {model_fit.MID_LEVEL} ac 1

.control
set wr_singlescale
set wr_vecnames
{sweep_lines}
* idle supply from a transient, not from an operating point
tran 10n 4u
let isupply = -i(vdd)
wrdata supply_{view}.txt isupply

noise v(out) vsrc dec 50 1k 100meg
setplot noise1
wrdata noise_{view}.txt inoise_spectrum onoise_spectrum
let density_squared = onoise_spectrum^2
let total = sqrt(integ(density_squared))
let out_uvrms = 1e6 * total[length(total) - 1]
echo out_uvrms $&out_uvrms
.endc

.end
"""


def settle_deck(includes, view, record):
    return f"""lazslew settling of a full-range step, {view}
{includes}
.include {BODY}
.include {STEP}
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 method=gear

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 3u
wrdata {record} v(src) v(hold)
.endc

.end
"""


def model_subcircuit(parameters, corner):
    # The reference input is left on a resistor so that the bench's 5 uA has a path. pd and lp are
    # pins only, so that the model takes the buffer's instance line: the model has no power-down
    # and no low-power mode.
    # lazslew wraps the model, so that the settle body runs on this file in place of the netlist.
    return f"""* {PARAMETERS} : parameters fitted at {corner}, written by benches/model.py
{parameters.card(CARD)}

.subckt lazslew_model vdd vss ibias pd lp in out
nota   vdd vss in out out            {CARD}
rref   ibias vss                     100k
.ends lazslew_model

.subckt lazslew vdd vss ibias pd lp in out
xmodel vdd vss ibias pd lp in out    lazslew_model
.ends lazslew
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or netlist.NGSPICE_ERROR.search(log):
        raise ModelError(f"ngspice failed on {name}.sp in {folder}, see {name}.log")
    return log


def printed(log, name):
    values = [line.split()[1] for line in log.splitlines() if line.startswith(name + " ")]
    if len(values) != 1:
        raise ModelError(f"the log prints {name} {len(values)} times, once expected")
    return float(values[0])


def complex_column(path, real, imag):
    wave = read_waveform(path, [real, imag], first="frequency")
    return wave["frequency"], wave[real] + 1j * wave[imag]


def fit(folder, includes):
    for level in model_fit.LEVELS:
        simulate(folder, f"core_{level:g}", core_deck(includes, level, level == model_fit.MID_LEVEL))
    simulate(folder, "step", step_deck(includes))
    for level in (model_fit.LEVELS[0], model_fit.LEVELS[-1]):
        simulate(folder, f"ramp_{level:g}", ramp_deck(includes, level))
    simulate(folder, "buffer", buffer_deck(includes, "transistors"))

    # small-signal gm, class AB at mid-range, then its limits at the other levels
    sweeps = {level: read_waveform(folder / f"class_ab_{level:g}.txt", ["isource", "isupply"], first="v-sweep")
              for level in model_fit.LEVELS}
    mid = sweeps[model_fit.MID_LEVEL]
    vd = mid["v-sweep"] - model_fit.MID_LEVEL
    gm, fp2, fp3 = model_fit.fit_poles(*complex_column(folder / "transconductance.txt", "gm_real", "gm_imag"))
    source, sink, class_ab_error = model_fit.fit_class_ab(vd, mid["isource"], gm)
    slopes = {level: model_fit.balance(sweep["v-sweep"] - level, sweep["isource"])
              for level, sweep in sweeps.items()}
    gms = [gm * slopes[level][0] / slopes[model_fit.MID_LEVEL][0] for level in model_fit.LEVELS]
    gm_level = model_fit.level_coefficients(model_fit.LEVELS, gms)
    limits = {"source": [], "sink": []}
    for level, sweep, level_gm in zip(model_fit.LEVELS, sweeps.values(), gms):
        vd_level = sweep["v-sweep"] - level
        for name, side, sign in (("source", source, 1), ("sink", sink, -1)):
            taken = sign * vd_level > 0
            limits[name].append(model_fit.fit_limit(sign * vd_level[taken],
                                                    sign * (sweep["isource"][taken] - slopes[level][1]),
                                                    level_gm, side))
    source_level = model_fit.level_coefficients(model_fit.LEVELS, limits["source"])
    sink_level = model_fit.level_coefficients(model_fit.LEVELS, limits["sink"])

    # output admittance, then the drive from the steps
    ro, cout = model_fit.fit_output(*complex_column(folder / "admittance.txt", "y_real", "y_imag"))
    step = read_waveform(folder / "drive_step.txt", ["isource", "v(inp)", "v(source)"])
    vd = step["v(inp)"] - model_fit.MID_LEVEL
    sr_src, sr_snk, tau_off, ksr_src, drive_error = model_fit.fit_drive(
        step["time"], vd, step["isource"], gm, source, sink, fp2, fp3)
    steps, _, drive = model_fit.drive_response(step["time"], vd, gm, source, sink, fp2, fp3,
                                               sr_src, sr_snk, tau_off, ksr_src)

    # fall-back where the full-range steps end, tau_off taken from there
    ramps = []
    for level in (model_fit.LEVELS[0], model_fit.LEVELS[-1]):
        ramp = read_waveform(folder / f"ramp_{level:g}.txt", ["isource", "v(inp)", "v(inm)"])
        ramps.append((ramp["time"], ramp["v(inp)"] - ramp["v(inm)"], ramp["v(inm)"] - model_fit.MID_LEVEL,
                      ramp["isource"]))
    tau_off, fall_back_error = model_fit.fit_fall_back(ramps, gm, source, sink, fp2, fp3, sr_src, sr_snk, ksr_src,
                                                       (gm_level, source_level, sink_level))
    cin, cgs = model_fit.fit_input(steps, np.interp(steps, step["time"], step["v(inp)"]),
                                   np.interp(steps, step["time"], step["v(source)"]),
                                   model_fit.MID_LEVEL, drive)

    # offset, noise and supply
    offset = read_waveform(folder / "offset_transistors.txt", ["error"], first="v-sweep")
    offsets = model_fit.fit_offset(offset["v-sweep"], offset["error"], gm * ro)
    noise = read_waveform(folder / "noise_transistors.txt", ["inoise_spectrum"], first="frequency")
    white, corner = model_fit.fit_noise(noise["frequency"], noise["inoise_spectrum"])
    supply = read_waveform(folder / "supply_transistors.txt", ["isupply"])
    at_rest = float(supply["isupply"][-1])
    per_sourced, per_sunk = model_fit.fit_supply(mid["isource"], mid["isupply"], at_rest)

    parameters = model_fit.Parameters(
        vos=offsets[0], vos_1=offsets[1], vos_2=offsets[2], vos_3=offsets[3],
        vn_white=white, f_corner=corner,
        gm=gm, gm_1=gm_level[0], gm_2=gm_level[1],
        va_src=source.knee, pw_src=source.power, imax_src=source.limit, nl_src=source.sharpness,
        va_snk=sink.knee, pw_snk=sink.power, imax_snk=sink.limit, nl_snk=sink.sharpness,
        lim_src_1=source_level[0], lim_src_2=source_level[1],
        lim_snk_1=sink_level[0], lim_snk_2=sink_level[1],
        sr_src=sr_src, sr_snk=sr_snk, tau_off=tau_off, ksr_src=ksr_src, cin=cin, cgs=cgs,
        fp2=fp2, fp3=fp3, ro=ro, cout=cout,
        iq=at_rest, kdd_src=per_sourced, kdd_snk=per_sunk)
    return parameters, class_ab_error, drive_error, fall_back_error


def settling(folder, record):
    result = post.settle_record(str(folder / record), None)[0]
    return result.time


def main():
    header, netlist_path, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist_path and folder):
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    text = Path(netlist_path).read_text()
    levels = netlist.completed(text, ["lazslew_bias", netlist.CORE, "lazslew"])
    includes = f".include {header}\n.include {netlist_path}"
    if levels:
        (folder / "schematic_levels.spice").write_text(levels + "\n")
        includes += f"\n.include {folder / 'schematic_levels.spice'}"

    # fit
    parameters, class_ab_error, drive_error, fall_back_error = fit(folder, includes)
    (folder / PARAMETERS).write_text(model_subcircuit(parameters, corner))
    model_includes = f".include {header}\n.include {folder / PARAMETERS}"
    buffer_log = (folder / "buffer.log").read_text()

    # settling, transistors then model
    simulate(folder, "settle_transistors", settle_deck(includes, "transistors", "settle_transistors.txt"))
    simulate(folder, "settle_model", settle_deck(model_includes, "model", "settle_model.txt"))
    transistors = settling(folder, "settle_transistors.txt")
    model = settling(folder, "settle_model.txt")

    # noise of the model against the transistors
    model_log = simulate(folder, "buffer_model", buffer_deck(model_includes, "model", sweep=False))

    print(f"model: fitted at {corner}, class AB fit within {class_ab_error * 100:.1f} % "
          f"(relative to the current plus {model_fit.CURRENT_FLOOR * 1e6:g} uA), "
          f"drive step within {drive_error * 1e6:.1f} uA rms, fall-back ramps within {fall_back_error * 1e6:.1f} uA rms")
    for name, value, scale in (("gm_us", parameters.gm, 1e6), ("fp2_mhz", parameters.fp2, 1e-6),
                               ("fp3_mhz", parameters.fp3, 1e-6),
                               ("ro_mohm", parameters.ro, 1e-6),
                               ("cout_pf", parameters.cout, 1e12), ("imax_src_ua", parameters.imax_src, 1e6),
                               ("imax_snk_ua", parameters.imax_snk, 1e6), ("sr_src_vus", parameters.sr_src, 1e-6),
                               ("sr_snk_vus", parameters.sr_snk, 1e-6), ("tau_off_ns", parameters.tau_off, 1e9),
                               ("ksr_src", parameters.ksr_src, 1),
                               ("cin_ff", parameters.cin, 1e15), ("cgs_ff", parameters.cgs, 1e15), ("vos_mv", parameters.vos, 1e3),
                               ("vn_white_nv", parameters.vn_white, 1e9), ("f_corner_khz", parameters.f_corner, 1e-3),
                               ("iq_ua", parameters.iq, 1e6)):
        print(f"{name} = {value * scale:.5g}")
    print(f"gbw_mhz = {parameters.gm / (2 * np.pi * parameters.cout) * 1e-6:.5g}")
    print(f"noise_transistors_uvrms = {printed(buffer_log, 'out_uvrms'):.4f}")
    print(f"noise_model_uvrms = {printed(model_log, 'out_uvrms'):.4f}")
    print(f"settle_transistors_ns = {transistors * 1e9:.4f}")
    print(f"settle_model_ns = {model * 1e9:.4f}")
    print(f"settle_diff_pct = {abs(model - transistors) / transistors * 100:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, model_fit.FitError, netlist.NetlistError, post.PostError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
