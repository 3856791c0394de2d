# ------------------------------------------------------------------------------
# model_fit.py : parameters of the behavioural model from block benches
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import least_squares, nnls

MID_LEVEL    = 1.0          # V, where the offset and ro are referred
LEVELS       = (0.45, 1.0, 1.55)  # V on inm, where the class AB limits are read
SWEEP_SPAN   = 0.6          # V of differential input either side
STEP_GRID    = 0.1e-9       # s, time step of the drive fit
SLOPE_SPAN   = 0.004        # V either side of zero for the current at balance
CURRENT_FLOOR = 20e-6       # A, weight floor of the class AB fit
NOISE_BAND   = (1e3, 10e6)  # Hz, below the closed-loop bandwidth
POLE_BAND    = 300e6        # Hz, top of the transconductance fit
RAMP_RATE    = 60e6         # V/s, inm's return in the fall-back ramps, the slew row's limit
SIDE_START   = (0.05, 2.0, 800e-6, 1.5)
SIDE_LOW     = (1e-3, 1.0, 1e-6, 0.3)
SIDE_HIGH    = (1.0, 6.0, 10e-3, 20.0)


class FitError(ValueError):
    pass


@dataclass
class Side:
    knee:      float        # V
    power:     float
    limit:     float        # A
    sharpness: float


@dataclass
class Parameters:
    vos:       float
    vos_1:     float
    vos_2:     float
    vos_3:     float
    vn_white:  float
    f_corner:  float
    gm:        float
    gm_1:      float
    gm_2:      float
    va_src:    float
    pw_src:    float
    imax_src:  float
    nl_src:    float
    va_snk:    float
    pw_snk:    float
    imax_snk:  float
    nl_snk:    float
    lim_src_1: float
    lim_src_2: float
    lim_snk_1: float
    lim_snk_2: float
    sr_src:    float
    sr_snk:    float
    tau_off:   float
    ksr_src:   float
    cin:       float
    cgs:       float
    fp2:       float
    fp3:       float
    ro:        float
    cout:      float
    iq:        float
    kdd_src:   float
    kdd_snk:   float

    def card(self, name):
        values = [f"v_mid={MID_LEVEL:g}"] + [f"{one.name}={getattr(self, one.name):.6g}" for one in fields(self)]
        lines = [f".model {name} lazslew_ota"]
        for start in range(0, len(values), 4):
            lines.append("+ " + " ".join(values[start:start + 4]))
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# Class AB transconductance
# ------------------------------------------------------------------------------

def class_ab(magnitude, gm, side):
    """Output current of one side for |vd|, the same equations as the Verilog-A model."""
    linear = gm * magnitude * (1.0 + (magnitude / side.knee) ** side.power)
    return linear / (1.0 + (linear / side.limit) ** side.sharpness) ** (1.0 / side.sharpness)


def check_sweep(name, x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 10:
        raise FitError(f"{name}: {x.size} points, too few to fit")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: the sweep holds a value that is not a finite number")
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the sweep does not increase")
    return x, y


def balance(vd, current, span=SLOPE_SPAN):
    """(slope, current) at vd = 0 from the sweep's points within +-span."""
    inside = np.abs(vd) <= span
    if np.count_nonzero(inside) < 3 or vd[inside].min() > -span / 2 or vd[inside].max() < span / 2:
        raise FitError(f"the sweep does not cover +-{span * 1e3:g} mV about zero")
    slope, at_zero = np.polyfit(vd[inside], current[inside], 1)
    if slope <= 0:
        raise FitError(f"the output current falls with the input ({slope * 1e6:.3g} uS), the sign is swapped")
    return slope, at_zero


def fit_side(magnitude, current, gm):
    def residual(values):
        return (class_ab(magnitude, gm, Side(*values)) - current) / (np.abs(current) + CURRENT_FLOOR)

    result = least_squares(residual, SIDE_START, bounds=(SIDE_LOW, SIDE_HIGH))
    if not result.success:
        raise FitError(f"class AB fit did not converge ({result.message})")
    return Side(*result.x), float(np.max(np.abs(residual(result.x))))


def fit_class_ab(vd, current, gm):
    """(sourcing side, sinking side, worst relative error) from the output current against vd.

    gm is the small-signal figure from the ac run, because a slope read off the sweep about
    zero is already raised by the class AB boost."""
    vd, current = check_sweep("class AB sweep", vd, current)
    _, at_zero = balance(vd, current)

    sides, errors = [], []
    for sign in (1, -1):
        taken = sign * vd > 0
        if np.count_nonzero(taken) < 10 or np.max(sign * vd[taken]) < 0.2:
            raise FitError(f"the sweep reaches {'above' if sign > 0 else 'below'} zero by less than 0.2 V")
        side, error = fit_side(sign * vd[taken], sign * (current[taken] - at_zero), gm)
        sides.append(side)
        errors.append(error)
    return sides[0], sides[1], max(errors)


def fit_limit(magnitude, current, gm, side):
    """The limit of one side at another level, its knee, power and sharpness kept."""
    def residual(values):
        shifted = Side(side.knee, side.power, values[0], side.sharpness)
        return (class_ab(magnitude, gm, shifted) - current) / (np.abs(current) + CURRENT_FLOOR)

    result = least_squares(residual, [side.limit], bounds=([1e-7], [1e-1]))
    return float(result.x[0])


def level_coefficients(levels, limits, mid=MID_LEVEL):
    """(c1, c2) of y(level) = y(mid) exp(c1 x + c2 x^2), x = level - mid, through three levels."""
    levels, limits = np.asarray(levels, dtype=float), np.asarray(limits, dtype=float)
    if levels.size != 3 or np.any(limits <= 0):
        raise FitError("the level fit needs three levels with positive values")
    at_mid = limits[np.argmin(np.abs(levels - mid))]
    x = levels - mid
    c2, c1, _ = np.polyfit(x, np.log(limits / at_mid), 2)
    return float(c1), float(c2)


# ------------------------------------------------------------------------------
# Drive: second pole, slew limit and fall-back, third pole, as in the Verilog-A model
# ------------------------------------------------------------------------------

def output_current(drive, gm, source, sink):
    magnitude = np.abs(drive)
    return np.where(drive >= 0, class_ab(magnitude, gm, source), -class_ab(magnitude, gm, sink))


def drive_response(time, vd, gm, source, sink, fp2, fp3, sr_src, sr_snk, tau_off, ksr_src=0.0,
                   level=None, coefficients=((0.0, 0.0), (0.0, 0.0), (0.0, 0.0)), grid=STEP_GRID):
    """Output current against time for an input vd(time), out held, on a uniform grid.

    level is inm - MID_LEVEL against time (zero if None), and coefficients the (c1, c2) of gm, the
    source limit and the sink limit against it, as in the Verilog-A model."""
    steps = np.arange(time[0], time[-1], grid)
    inputs = np.interp(steps, time, vd)
    levels = np.zeros_like(steps) if level is None else np.interp(steps, time, level)
    tau2, tau3 = 1 / (2 * np.pi * fp2), 1 / (2 * np.pi * fp3)
    knee_squared = source.knee * sink.knee
    (gm_1, gm_2), (src_1, src_2), (snk_1, snk_2) = coefficients

    drive, current, out, drives = 0.0, 0.0, np.empty_like(steps), np.empty_like(steps)
    for index, (value, x) in enumerate(zip(inputs.tolist(), levels.tolist())):
        side = source if drive >= 0 else sink
        boost = 1 + (abs(drive) / side.knee) ** side.power
        error = value - drive
        towards = 0.5 * (1 + math.tanh(error / 1e-3))
        rate_on = (sr_snk + (sr_src - sr_snk) * towards) * (1 + ksr_src * towards * (boost - 1))
        growing = 0.5 * (1 + math.tanh(error * drive / 1e-5))
        tau_back = tau2 + (tau_off - tau2) * drive * drive / (drive * drive + knee_squared)
        slope = growing * rate_on * math.tanh(error / (rate_on * tau2)) + (1 - growing) * error / tau_back
        drive += grid * slope
        if drive >= 0:
            side = Side(source.knee, source.power, source.limit * math.exp(x * (src_1 + x * src_2)), source.sharpness)
        else:
            side = Side(sink.knee, sink.power, sink.limit * math.exp(x * (snk_1 + x * snk_2)), sink.sharpness)
        target = math.copysign(class_ab(abs(drive), gm * math.exp(x * (gm_1 + x * gm_2)), side), drive)
        current += (1 - math.exp(-grid / tau3)) * (target - current)
        out[index] = current
        drives[index] = drive
    return steps, out, drives


def fit_drive(time, vd, current, gm, source, sink, fp2, fp3):
    """(sr_src, sr_snk, tau_off, ksr_src, rms error) from the output current of large input steps
    with out held."""
    time, current = check_sweep("drive step", time, current)
    if np.dot(vd, current) <= 0:
        raise FitError("drive step: the output current runs against the input, the sign is swapped")
    measured = np.interp(np.arange(time[0], time[-1], STEP_GRID), time, current)

    def residual(values):
        _, model, _ = drive_response(time, vd, gm, source, sink, fp2, fp3, values[0] * 1e6, values[1] * 1e6,
                                     values[2] * 1e-9, values[3])
        return (model - measured) * 1e6

    result = least_squares(residual, [8, 8, 1, 1], bounds=([0.3, 0.3, 0.3, 0], [3000, 3000, 200, 1e3]),
                           diff_step=0.02)
    sr_src, sr_snk, tau_off, ksr_src = result.x
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)) * 1e-6)
    return sr_src * 1e6, sr_snk * 1e6, tau_off * 1e-9, ksr_src, rms


def fit_fall_back(records, gm, source, sink, fp2, fp3, sr_src, sr_snk, ksr_src, coefficients):
    """(tau_off, rms error) from records (time, vd, level, current) of inm returning at the ends of
    the range, the slew rates kept from the drive step."""
    taken = []
    for time, vd, level, current in records:
        time, current = check_sweep("fall-back ramp", time, current)
        if np.dot(vd, current) <= 0:
            raise FitError("fall-back ramp: the output current runs against the input, the sign is swapped")
        taken.append((time, vd, level, np.interp(np.arange(time[0], time[-1], STEP_GRID), time, current)))

    def residual(values):
        return np.concatenate([(drive_response(time, vd, gm, source, sink, fp2, fp3, sr_src, sr_snk,
                                               values[0] * 1e-9, ksr_src, level, coefficients)[1] - measured) * 1e6
                               for time, vd, level, measured in taken])

    result = least_squares(residual, [1.0], bounds=([0.3], [200]), diff_step=0.02)
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)) * 1e-6)
    return float(result.x[0]) * 1e-9, rms


def smooth_min(a, b, corner=1e-3):
    return 0.5 * (a + b - np.sqrt((a - b) ** 2 + corner ** 2))


def fit_input(time, v_in, v_source, v_inm, drive, source_ohm=10e3):
    """(cin, cgs) from the input current of a step through the source resistor.

    The pair's gates see S, taken as the lower input plus the drive, as in the Verilog-A model."""
    current = (v_source - v_in) / source_ohm
    source_node = smooth_min(v_in, v_inm) + np.sqrt(drive ** 2 + 1e-6)
    step = np.gradient(time)
    basis = np.column_stack([np.gradient(v_in) / step, np.gradient(v_in - source_node) / step])
    (cin, cgs), _ = nnls(basis * 1e-9, current * 1e6)
    return cin * 1e-15, cgs * 1e-15


# ------------------------------------------------------------------------------
# Transconductance poles and output admittance
# ------------------------------------------------------------------------------

def two_poles(frequency, gm, fp2, fp3):
    s = 1j * frequency
    return gm / ((1 + s / fp2) * (1 + s / fp3))


def fit_poles(frequency, transconductance, top=POLE_BAND):
    frequency, _ = check_sweep("transconductance", frequency, np.abs(transconductance))
    taken = frequency <= top
    if np.count_nonzero(taken) < 10:
        raise FitError("transconductance: too few points below the top of the fit")
    measured = np.asarray(transconductance)[taken]
    if measured[0].real <= 0:
        raise FitError("transconductance: negative at low frequency, the sign is swapped")

    def residual(values):
        error = two_poles(frequency[taken], *values) / measured - 1
        return np.concatenate([error.real, error.imag])

    start = (abs(measured[0]), frequency[taken][-1] / 10, frequency[taken][-1])
    result = least_squares(residual, start, x_scale=start, bounds=(0, np.inf))
    gm, fp2, fp3 = result.x
    if fp2 > fp3:
        fp2, fp3 = fp3, fp2
    return gm, fp2, fp3


def fit_output(frequency, admittance):
    """(ro, cout) from the admittance into out with the inputs held."""
    frequency, _ = check_sweep("output admittance", frequency, np.abs(admittance))
    conductance = admittance[0].real
    if conductance <= 0:
        raise FitError("output admittance: no positive conductance at low frequency")
    capacitance = np.median(admittance.imag[frequency <= POLE_BAND / 3] / (2 * np.pi * frequency[frequency <= POLE_BAND / 3]))
    if capacitance <= 0:
        raise FitError("output admittance: no positive capacitance")
    return 1.0 / conductance, float(capacitance)


# ------------------------------------------------------------------------------
# Offset, noise and supply
# ------------------------------------------------------------------------------

def fit_offset(level, error, dc_gain, mid=MID_LEVEL):
    """Cubic of the offset about mid, with the model's own finite-gain error taken out."""
    level, error = check_sweep("offset sweep", level, error)
    if level[0] > mid or level[-1] < mid:
        raise FitError(f"offset sweep: {level[0]:g} to {level[-1]:g} V does not hold {mid:g} V")
    offset = error + (level - mid) / dc_gain
    vos_3, vos_2, vos_1, vos = np.polyfit(level - mid, offset, 3)
    return vos, vos_1, vos_2, vos_3


def fit_noise(frequency, density, band=NOISE_BAND):
    """(white density, flicker corner) of the input-referred noise, Sv = white^2 (1 + corner / f)."""
    frequency, density = check_sweep("noise", frequency, density)
    taken = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(taken) < 5:
        raise FitError(f"noise: too few points in {band[0]:g} to {band[1]:g} Hz")
    power = density[taken] ** 2
    basis = np.column_stack([np.ones(np.count_nonzero(taken)), 1.0 / frequency[taken]])
    (white, flicker), *_ = np.linalg.lstsq(basis / power[:, None], np.ones_like(power), rcond=None)
    if white <= 0:
        raise FitError("noise: no white floor in the fitted band")
    return float(np.sqrt(white)), float(max(flicker, 0.0) / white)


def fit_supply(current, supply, at_rest):
    """(extra supply current per A sourced, per A sunk) beyond the output current that the supply carries."""
    current, supply = np.asarray(current, dtype=float), np.asarray(supply, dtype=float)
    sourced, sunk = np.maximum(current, 0), np.maximum(-current, 0)
    extra = supply - at_rest - sourced
    basis = np.column_stack([sourced, sunk])
    (per_sourced, per_sunk), *_ = np.linalg.lstsq(basis, extra, rcond=None)
    return max(float(per_sourced), 0.0), max(float(per_sunk), 0.0)
