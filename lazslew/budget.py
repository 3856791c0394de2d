# ------------------------------------------------------------------------------
# budget.py : error budget and sizing targets
# ------------------------------------------------------------------------------

import numpy as np
from scipy import constants

# ------------------------------------------------------------------------------
# Requirement
# ------------------------------------------------------------------------------

BITS              = 10
FULL_SCALE        = 1.2          # V
STEP              = 1.2          # V, 0.4 to 1.6 V
SETTLING_TIME     = 500e-9       # s
THD_AMPLITUDE     = 0.5          # V, 1.0 Vpp about 1.0 V
THD_FREQUENCY     = 50e3         # Hz
SUPPLY_LIMIT      = 90e-6        # A

# error split, offset left to the ADC's calibration
SETTLING_SHARE    = 0.18e-3      # V
HARMONIC_SHARE    = 0.16e-3      # V
NOISE_SHARE       = 0.24e-3      # V, three sigma

# load
SAMPLE_CAP        = 4e-12        # F
SWITCH_RESISTANCE = 300          # Ohm, largest over the signal range
COMPENSATION_CAP  = 3e-12        # F, Cc at the output
PARASITIC_CAP     = 0.2e-12      # F

# ------------------------------------------------------------------------------
# Assumptions
# ------------------------------------------------------------------------------

SLEW_TIME         = 150e-9       # s, kept for slewing and the turn into linear settling
SLOW_SPREAD       = 1.5          # gm1 gm9 R / C at ss_hot falls by about what it gains at ff_cold
FAST_SPREAD       = 1.5          # gm1 gm9 R / C at ff_cold against tt
TEMPERATURE       = 300.15       # K, tt

# Harmonic of the class AB stage without feedback, which sets the loop gain left at 50 kHz.
# Read off the schematic at ss_hot: -74 dBc on the capacitor with about 41 dB of loop gain.
OPEN_LOOP_HARMONIC_DBC = -33.0

# Output conductance rises toward the ends of the swing. The DC sweep of the schematic at ss_hot
# keeps 0.95 of the mid-swing gain at 0.5 and 1.5 V, and 0.9 is taken for margin.
GAIN_AT_SWING_END = 0.9

# input pair noise
PAIR_GM_OVER_ID   = 15.0         # 1/V, moderate inversion
CHANNEL_GAMMA     = 2 / 3        # long-channel saturation
NOISE_EXCESS      = 1.5          # load, R1 R2 and mirrors add half the pair's own noise power

# quiescent branches at 3.3 V, 27 C, tt
BIAS_CURRENT      = 5e-6         # A, I_B of each FVF follower
PAIR_RATIO        = 2.5          # M1/M3
FOLD_MIRROR       = 0.5          # of I_B, NMOS then PMOS diode
FOLD_PUSH         = 0.5          # of I_B into G, taken by the fixed and the cross-coupled sink
CLAMP_REPLICA     = 0.25         # of I_B
OUTPUT_RATIO      = 0.7          # M9 and M12 at 1u against the 2u load, read off the tt operating point
CASCODE_BIAS      = 3.4e-6       # A, long PMOS into the cascode gate diode
BIAS_DISTRIBUTION = 2.5e-6       # A, XMB3 and XMB4 at 1.25 uA

# Low-power mode: XMB8 (0.49u) beside XMB5 (1u) on the sink gate line. The supply
# estimate scales every core branch with the sink, which the quiescent point of
# the class AB stage does not quite follow, so iq_lp reads a few uA lower.
LOW_POWER_SHARE   = 0.65         # of each sink current, bias_sink with lp high
# The pair and the mirrors sit in moderate inversion, where gm falls to about 0.6 when the current halves.
GM_EXPONENT       = np.log(0.6) / np.log(0.5)
# Normal mode at ss_hot, switch closed, read off the loop bench on the extracted core
CROSSOVER_SS_HOT  = 4.73e6       # Hz
LOOP_GAIN_50K_DB  = 39.5         # dB


# ------------------------------------------------------------------------------
# Budget equations
# ------------------------------------------------------------------------------

def half_lsb(bits=BITS, full_scale=FULL_SCALE):
    return full_scale / 2**bits / 2


def split_total(shares, limit):
    total = float(np.sum(shares))
    if total > limit:
        raise ValueError(f"error split of {total * 1e3:.3f} mV exceeds {limit * 1e3:.3f} mV")
    return total


def dbc(amplitude, carrier):
    return 20 * np.log10(amplitude / carrier)


def time_constant_count(step, error):
    return np.log(step / error)


def time_constant_max(settling_time, slew_time, switch_delay, count):
    linear_time = settling_time - slew_time - switch_delay
    if linear_time <= 0:
        raise ValueError("slewing and switch delay leave no time for linear settling")
    return linear_time / count


def dc_gain_min(allowed_variation, gain_ratio):
    # 1/(k A0) - 1/A0 within the allowed variation of the gain error
    return (1 / gain_ratio - 1) / allowed_variation


def unity_gain_for(loop_gain, frequency, dc_gain):
    # |A0 / (1 + j f A0 / f_u)| = T, single pole
    if dc_gain <= loop_gain:
        raise ValueError(f"DC gain {dc_gain:.0f} cannot give a loop gain of {loop_gain:.0f}")
    return frequency * dc_gain / np.sqrt((dc_gain / loop_gain) ** 2 - 1)


def noise_bandwidth(unity_gain):
    # pi/2 f_u also counts the tail above 100 MHz, 10 to 15 % more than the noise band, kept as margin
    return np.pi / 2 * unity_gain


def ktc_noise(cap, temperature=TEMPERATURE):
    return np.sqrt(constants.k * temperature / cap)


def buffer_noise_power(sigma, ktc):
    if ktc >= sigma:
        raise ValueError(f"kT/C of {ktc * 1e6:.1f} uV leaves nothing of {sigma * 1e6:.1f} uV")
    return sigma**2 - ktc**2


def noise_density_max(sigma, ktc, unity_gain):
    return np.sqrt(buffer_noise_power(sigma, ktc) / noise_bandwidth(unity_gain))


def unity_gain_max(sigma, ktc, density):
    return buffer_noise_power(sigma, ktc) / (density**2 * noise_bandwidth(1.0))


def pair_noise_density(current, gm_over_id, gamma, excess, temperature=TEMPERATURE):
    gm = gm_over_id * current
    return np.sqrt(2 * 4 * constants.k * temperature * gamma / gm * excess)


def open_to_closed_ratio(load, compensation, parasitic):
    return (load + compensation + parasitic) / (compensation + parasitic)


def peak_current(cap, step, time):
    return cap * step / time


def quiescent_currents(share=1.0):
    # every core branch hangs on nbias, the bias distribution does not
    bias = share * BIAS_CURRENT
    pair = 2 * PAIR_RATIO * bias
    return {
        "FVF followers":     2 * bias,
        "FVF folds":         2 * (FOLD_MIRROR + FOLD_PUSH) * bias,
        "FVF clamp replica": CLAMP_REPLICA * bias,
        "Input pair":        pair,
        "Output mirrors":    OUTPUT_RATIO * pair,
        "Cascode gate":      share * CASCODE_BIAS,
        "Bias distribution": BIAS_DISTRIBUTION,
    }


def loop_scale(share):
    # gm1 gm9 R / C, with R and C fixed
    return share ** (2 * GM_EXPONENT)


def mode_figures(share):
    crossover = CROSSOVER_SS_HOT * loop_scale(share)
    return {
        "crossover":   crossover,
        "time_constant": 1 / (2 * np.pi * crossover),
        "loop_gain_db": LOOP_GAIN_50K_DB + 20 * np.log10(loop_scale(share)),
        "supply":      sum(quiescent_currents(share).values()),
    }


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def targets():
    limit = half_lsb()
    total = split_total([SETTLING_SHARE, HARMONIC_SHARE, NOISE_SHARE], limit)

    # settling
    count = time_constant_count(STEP, SETTLING_SHARE)
    switch_delay = SWITCH_RESISTANCE * SAMPLE_CAP      # second pole, settles as a delay
    tau_ss_hot = time_constant_max(SETTLING_TIME, SLEW_TIME, switch_delay, count)

    # gain and loop gain for THD
    gain = dc_gain_min(HARMONIC_SHARE / THD_AMPLITUDE, GAIN_AT_SWING_END)
    open_loop_harmonic = THD_AMPLITUDE * 10 ** (OPEN_LOOP_HARMONIC_DBC / 20)
    loop_gain = open_loop_harmonic / HARMONIC_SHARE
    unity_min_ss_hot = unity_gain_for(loop_gain, THD_FREQUENCY, gain)

    # noise
    sigma = NOISE_SHARE / 3
    ktc = ktc_noise(SAMPLE_CAP)
    pair_density = pair_noise_density(PAIR_RATIO * BIAS_CURRENT, PAIR_GM_OVER_ID, CHANNEL_GAMMA, NOISE_EXCESS)
    unity_max = unity_gain_max(sigma, ktc, pair_density)

    # switch open
    ratio = open_to_closed_ratio(SAMPLE_CAP, COMPENSATION_CAP, PARASITIC_CAP)

    # drive
    output_cap = SAMPLE_CAP + COMPENSATION_CAP + PARASITIC_CAP
    charge = output_cap * STEP

    # supply
    branches = quiescent_currents()

    # modes
    modes = {"normal": mode_figures(1.0), "low_power": mode_figures(LOW_POWER_SHARE)}

    return {
        "half_lsb":                     limit,
        "split_total":                  total,
        "harmonic_share_dbc":           dbc(HARMONIC_SHARE, THD_AMPLITUDE),
        "noise_sigma":                  sigma,
        "time_constant_count":          count,
        "switch_delay":                 switch_delay,
        "time_constant_max_ss_hot":     tau_ss_hot,
        "time_constant_max_tt":         tau_ss_hot / SLOW_SPREAD,
        "dc_gain_min":                  gain,
        "loop_gain_min":                loop_gain,
        "unity_gain_min_ss_hot":        unity_min_ss_hot,
        "unity_gain_min_tt":            unity_min_ss_hot * SLOW_SPREAD,
        "unity_gain_max_tt":            unity_max,
        "open_to_closed_ratio":         ratio,
        "unity_gain_open_max_tt":       ratio * unity_max,
        "unity_gain_open_max_ff_cold":  ratio * unity_max * FAST_SPREAD,
        "ktc_noise":                    ktc,
        "noise_density_max":            noise_density_max(sigma, ktc, unity_min_ss_hot * SLOW_SPREAD),
        "noise_density_pair":           pair_density,
        "output_charge":                charge,
        "peak_current_slew":            peak_current(output_cap, STEP, SLEW_TIME),
        "peak_current_linear":          charge * 2 * np.pi * unity_max,
        "supply_branches":              branches,
        "supply_current":               sum(branches.values()),
        "supply_limit":                 SUPPLY_LIMIT,
        "modes":                        modes,
    }


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(values):
    def db(ratio):
        return 20 * np.log10(ratio)

    rows = [
        ("Error budget",),
        ("Half LSB, 10 bit over 1.2 V",         values["half_lsb"] * 1e3,                     "mV",      ""),
        ("Settling share",                      SETTLING_SHARE * 1e3,                         "mV",      ""),
        ("Harmonic share",                      HARMONIC_SHARE * 1e3,                         "mV",      ""),
        ("Noise share, three sigma",            NOISE_SHARE * 1e3,                            "mV",      ""),
        ("Sum of shares, within half LSB",      values["split_total"] * 1e3,                  "mV",      ""),
        ("Harmonic share at 1.0 Vpp",           values["harmonic_share_dbc"],                 "dBc",     ""),

        ("Settling",),
        ("Time constants, 1.2 V to 0.18 mV",    values["time_constant_count"],                "",        ""),
        ("Time left for slewing",               SLEW_TIME * 1e9,                              "ns",      ""),
        ("Switch time constant",                values["switch_delay"] * 1e9,                 "ns",      ""),
        ("Closed-loop time constant, max",      values["time_constant_max_ss_hot"] * 1e9,     "ns",      "ss_hot"),
        ("Closed-loop time constant, max",      values["time_constant_max_tt"] * 1e9,         "ns",      "tt"),

        ("Loop",),
        ("Open-loop DC gain, min",              db(values["dc_gain_min"]),                    "dB",      "all"),
        ("Loop gain at 50 kHz, min",            db(values["loop_gain_min"]),                  "dB",      "all"),
        ("Unity gain, switch closed, min",      values["unity_gain_min_ss_hot"] / 1e6,        "MHz",     "ss_hot"),
        ("Unity gain, switch closed, min",      values["unity_gain_min_tt"] / 1e6,            "MHz",     "tt"),
        ("Unity gain, switch closed, max",      values["unity_gain_max_tt"] / 1e6,            "MHz",     "tt"),
        ("Open to closed ratio",                values["open_to_closed_ratio"],               "",        ""),
        ("Unity gain, switch open, max",        values["unity_gain_open_max_tt"] / 1e6,       "MHz",     "tt"),
        ("Unity gain, switch open, max",        values["unity_gain_open_max_ff_cold"] / 1e6,  "MHz",     "ff_cold"),

        ("Noise",),
        ("Noise sigma",                         values["noise_sigma"] * 1e6,                  "uVrms",   ""),
        ("kT/C of the sampling capacitor",      values["ktc_noise"] * 1e6,                    "uVrms",   "tt"),
        ("Input white noise, max at f_u min",   values["noise_density_max"] * 1e9,           "nV/rtHz", "tt"),
        ("Input white noise, pair estimate",    values["noise_density_pair"] * 1e9,          "nV/rtHz", "tt"),

        ("Drive",),
        ("Output charge, full step",            values["output_charge"] * 1e12,               "pC",      ""),
        ("Peak output current, slewing",        values["peak_current_slew"] * 1e6,            "uA",      ""),
        ("Peak output current, no slewing",     values["peak_current_linear"] * 1e3,          "mA",      "tt"),

        ("Supply",),
        *[(name, current * 1e6, "uA", "tt") for name, current in values["supply_branches"].items()],
        ("Total",                               values["supply_current"] * 1e6,               "uA",      "tt"),
        ("Limit",                               values["supply_limit"] * 1e6,                 "uA",      ""),
    ]
    decimals = {"mV": 3, "pC": 2, "mA": 2, "": 2}
    low_power = values["modes"]["low_power"]
    normal = values["modes"]["normal"]
    mode_rows = [
        ("Crossover, switch closed",            "crossover",     1e-6, "MHz", "ss_hot"),
        ("Closed-loop time constant",           "time_constant", 1e9,  "ns",  "ss_hot"),
        ("Loop gain at 50 kHz",                 "loop_gain_db",  1,    "dB",  "ss_hot"),
        ("Supply at rest",                      "supply",        1e6,  "uA",  "tt"),
    ]

    rule = "-" * 72
    lines = [rule, f"{'Quantity':<42}{'Value':>10}  {'Unit':<9}Corner", rule]
    for row in rows:
        if len(row) == 1:
            lines += ["", row[0]]
            continue
        label, value, unit, corner = row
        lines.append(f"  {label:<40}{value:>10.{decimals.get(unit, 1)}f}  {unit:<9}{corner}".rstrip())
    lines.append(rule)

    lines += ["", f"Modes, low power with {LOW_POWER_SHARE:.2f} of every core current", rule,
              f"{'Quantity':<42}{'Normal':>10}{'Low power':>11}  {'Unit':<6}Corner", rule]
    for label, key, scale, unit, corner in mode_rows:
        lines.append(f"  {label:<40}{normal[key] * scale:>10.1f}{low_power[key] * scale:>11.1f}  {unit:<6}{corner}")
    lines.append(rule)
    return "\n".join(lines)


def main():
    print(table(targets()))


if __name__ == "__main__":
    main()
