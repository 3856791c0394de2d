# ------------------------------------------------------------------------------
# make_cases.py : synthetic waveforms for the measurement tests
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SEED = 20240611

LOW, HIGH      = 0.4, 1.6       # V, input range
RAMP           = 1e-9           # s, source rise and fall
VDD            = 3.3            # V
SETTLE_BAND    = 0.18e-3        # V
ACQUIRE_BAND   = 0.59e-3        # V

# step with a known time constant, one rising edge
STEP_EDGE      = 20e-9
STEP_TAU       = 20e-9
STEP_STOP      = 1020e-9

# unequal rise and fall, edges every microsecond
PAIR_EDGES     = [20e-9, 1020e-9, 2020e-9, 3020e-9]
RISE_SLOW_TAUS = [25e-9, 12e-9]
FALL_SLOW_TAUS = [12e-9, 25e-9, 12.5e-9, 26e-9]
CUT_STOP       = 1200e-9

# sine with planted harmonics
SINE_FREQUENCY = 50e3           # Hz
SINE_OFFSET    = 1.0            # V
SINE_AMPLITUDE = 0.5            # V
HOLD_GAIN      = 0.998
HOLD_PHASE     = 0.05           # rad, lag of hold behind src
SINE_CYCLES    = 3.25
SINE_STEP      = 40e-9          # s, mean step
SECOND_DBC     = -70.0
THIRD_DBC      = -74.0

# SAR sequence, one cycle per row of taus
SAR_FIRST_OPEN = 100e-9
SAR_PERIOD     = 1600e-9
SAR_STEP_DELAY = 20e-9          # opening edge to source step
SAR_OPEN_SPAN  = 500e-9         # source step to closing edge
SAR_OPEN_TAUS  = [15e-9, 18e-9, 15.5e-9, 17.5e-9]
SAR_CLOSE_TAUS = [30e-9, 24e-9, 29e-9, 24.5e-9]
SAR_CUT_CLOSED = 300e-9         # closed time left in the cut record
KICK_DELAY     = 0.3e-9         # switch edge start to charge kick
HOLD_KICK      = -3e-3          # V, on hold as the switch opens
OUT_KICK       = 5e-3           # V, on out as the switch closes
KICK_TAU       = 5e-9

# input node behind the source resistor, with planted kicks
INPUT_TAU      = 4e-9
INPUT_KICKS    = [0.12, 0.15, 0.095, -0.21]    # V from the new source level, one per step
INPUT_KICK_AT  = 30e-9                         # after the source step
INPUT_KICK_SPAN = 10e-9                        # half width of the triangle
INPUT_SHORT    = 0.99                          # scale that keeps a rising v(in) short of the source

# ringing steps, one overshoot per edge
RING_FREQUENCY = 20e6           # Hz, natural frequency
RISE_RINGS     = [0.12, 0.04]       # fraction of the step, the rising edge rings most
FALL_RINGS     = [0.03, 0.09]       # the falling edge rings most
SAR_RINGS      = [0.02, 0.07, 0.025, 0.06]      # open phase of the SAR sequence

# coherent record, as lazslew/records.py samples it
COHERENT_LEAD  = 100e-6         # s
COHERENT_RATE  = 1e6            # S/s
COHERENT_POINTS = 256
COHERENT_CYCLES = 13            # prime
COHERENT_STEP  = 200e-9         # s, mean step
COHERENT_THIRD = -80.0          # dBc
COHERENT_SHORT = 30e-6          # s, missing from the end of the cut record

# slow ramp with a planted bump
RAMP_START     = 0.35           # V
RAMP_STOP      = 1.65           # V
RAMP_TIME      = 13e-3          # s
RAMP_STEP      = 10e-6          # s, mean step
RAMP_GAIN      = 0.9995
RAMP_OFFSET    = 2e-3           # V
RAMP_LSB       = 1.2 / 1024     # V
RAMP_BUMP      = -0.6           # LSB
RAMP_BUMP_CODE = 700
RAMP_BUMP_WIDTH = 20            # codes, standard deviation
RAMP_SHORT_STOP = 1.5           # V, where the short ramp ends

# input held beyond the range, then back to the other end of it; shorter than the bench's
OVERLOAD_LEAD  = 100e-9         # s, at rest before the first hold
OVERLOAD_HOLD  = 1.2e-6         # s
OVERLOAD_WINDOW = 600e-9        # s, after each return
OVERLOAD_LEVELS = {"low": (0.0, HIGH), "high": (VDD, LOW)}      # held level, level returned to
OVERLOAD_OUT   = {"low": 0.08, "high": 2.8}                      # V, on hold while held
OVERLOAD_FINAL = {"low": 2e-3, "high": -1.5e-3}                 # V, hold settles this far off the source
OVERLOAD_ENTRY_TAU = 20e-9      # s, hold towards its level while held
OVERLOAD_IDD   = {"rest": 70e-6, "low": 110e-6, "high": 12e-6}  # A, supply
OVERLOAD_IDD_TAU = 100e-9       # s
OVERLOAD_DIP   = {"low": -0.12, "high": 0.03}                   # V, v(in) beyond the held level
OVERLOAD_KICKS = {"low": 0.09, "high": -0.14}                   # V, v(in) from the new level after the return
OVERLOAD_KICK_AT = 60e-9        # s after the edge, once v(in) has reached the source
OVERLOAD_CUT_WINDOW = 250e-9    # s of the second window left in the cut record
OVERLOAD_CUT_HOLD = 600e-9      # s of the second hold left in the record cut while held
OVERLOAD_TAUS  = {              # return time constants, by order of the holds and the slower return
    "overload_lh_first.txt":  (("low", "high"), {"low": 40e-9, "high": 25e-9}),
    "overload_lh_second.txt": (("low", "high"), {"low": 25e-9, "high": 40e-9}),
    "overload_hl_first.txt":  (("high", "low"), {"high": 45e-9, "low": 30e-9}),
    "overload_hl_second.txt": (("high", "low"), {"high": 30e-9, "low": 45e-9}),
}


# ------------------------------------------------------------------------------
# Time grids and sources
# ------------------------------------------------------------------------------

def simulator_grid(stop, breakpoints, rng, first=10e-12, growth=1.3, longest=5e-9):
    # Steps restart small at every breakpoint and grow, as a simulator's do after a source corner.
    marks = sorted({mark for mark in breakpoints if 0 < mark < stop} | {stop})
    times = [0.0]
    for mark in marks:
        step = first
        for _ in range(100000):
            if times[-1] + 1.5 * step >= mark:
                break
            times.append(times[-1] + step)
            step = min(longest, step * growth * rng.uniform(0.9, 1.1))
        times.append(mark)
    return np.array(times)


def jittered_grid(stop, mean_step, rng):
    steps = rng.uniform(0.5, 1.5, int(2 * stop / mean_step)) * mean_step
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(times[times < stop - 0.5 * mean_step], stop)


def ramp(time, start, duration, before, after):
    fraction = np.clip((time - start) / duration, 0.0, 1.0)
    return before + (after - before) * fraction


def decay(time, start, tau):
    return np.exp(-np.clip(time - start, 0.0, None) / tau) * (time >= start)


def step_source(time, edges, levels):
    source = np.full_like(time, levels[0])
    for edge, before, after in zip(edges, levels, levels[1:]):
        source = np.where(time >= edge, ramp(time, edge, RAMP, before, after), source)
    return source


def settling_response(time, edges, levels, taus):
    # exponential from the midpoint of each source ramp
    response = np.full_like(time, levels[0])
    for edge, before, after, tau in zip(edges, levels, levels[1:], taus):
        start = edge + RAMP / 2
        response = np.where(time >= start, after + (before - after) * decay(time, start, tau), response)
    return response


def ringing_response(time, edges, levels, overshoots):
    # second-order step from the midpoint of each source ramp, with the given peak overshoot
    response = np.full_like(time, levels[0])
    omega = 2 * math.pi * RING_FREQUENCY
    for edge, before, after, peak in zip(edges, levels, levels[1:], overshoots):
        damping = -math.log(peak) / math.sqrt(math.pi ** 2 + math.log(peak) ** 2)
        ringing = omega * math.sqrt(1 - damping ** 2)
        start = edge + RAMP / 2
        elapsed = np.clip(time - start, 0.0, None)
        shape = np.exp(-damping * omega * elapsed) * (np.cos(ringing * elapsed)
                                                      + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * elapsed))
        response = np.where(time >= start, after + (before - after) * shape, response)
    return response


def alternating(count):
    return [LOW if index % 2 == 0 else HIGH for index in range(count + 1)]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def step_case(edges, taus, stop, rng):
    time = simulator_grid(stop, [mark for edge in edges for mark in (edge, edge + RAMP, edge + RAMP / 2)], rng)
    levels = alternating(len(edges))
    source = step_source(time, edges, levels)
    hold = settling_response(time, edges, levels, taus)
    return {"time": time, "v(src)": source, "v(hold)": hold}


def ringing_case(edges, overshoots, stop, rng):
    time = simulator_grid(stop, [mark for edge in edges for mark in (edge, edge + RAMP, edge + RAMP / 2)], rng,
                          longest=1e-9)
    levels = alternating(len(edges))
    return {"time": time, "v(src)": step_source(time, edges, levels),
            "v(hold)": ringing_response(time, edges, levels, overshoots)}


def sar_ringing_case(stop, rng):
    # the SAR sequence with a ringing open phase on v(out)
    waveform = sar_case(stop, rng)
    _, steps, closings = sar_timing(len(SAR_RINGS))
    fine = np.concatenate([np.arange(step, closing, 1e-9) for step, closing in zip(steps, closings)])
    time = np.unique(np.round(np.union1d(waveform["time"], fine), 14))
    columns = {name: np.interp(time, waveform["time"], values) for name, values in waveform.items() if name != "time"}
    levels = alternating(len(steps))
    ringing = ringing_response(time, steps, levels, SAR_RINGS)
    for index, step in enumerate(steps):
        open_phase = (time >= step) & (time < closings[index])
        columns["v(out)"] = np.where(open_phase, ringing, columns["v(out)"])
    return {"time": time, **columns}


def sine_case(harmonic, level_dbc, rng):
    time = jittered_grid(SINE_CYCLES / SINE_FREQUENCY, SINE_STEP, rng)
    phase = 2 * math.pi * SINE_FREQUENCY * time
    source = SINE_OFFSET + SINE_AMPLITUDE * np.sin(phase)

    amplitude = HOLD_GAIN * SINE_AMPLITUDE
    hold = (SINE_OFFSET + amplitude * np.sin(phase - HOLD_PHASE)
            + amplitude * 10 ** (level_dbc / 20) * np.sin(harmonic * (phase - HOLD_PHASE) + 0.7))
    return {"time": time, "v(src)": source, "v(hold)": hold}


def sar_timing(count):
    openings = [SAR_FIRST_OPEN + index * SAR_PERIOD for index in range(count)]
    steps = [opening + SAR_STEP_DELAY for opening in openings]
    closings = [step + SAR_OPEN_SPAN for step in steps]
    return openings, steps, closings


def sar_case(stop, rng):
    count = len(SAR_OPEN_TAUS)
    openings, steps, closings = sar_timing(count)
    marks = [edge + offset for edge in openings + steps + closings for offset in (0, RAMP / 2, RAMP, KICK_DELAY)]
    time = simulator_grid(stop, marks, rng)

    # control and source
    levels = alternating(count)
    switch_edges = sorted(openings + closings)
    control = step_source(time, switch_edges, [VDD if index % 2 == 0 else 0.0 for index in range(2 * count + 1)])
    source = step_source(time, steps, levels)

    # out follows the source while open, and hold tracks it once closed
    out = settling_response(time, steps, levels, SAR_OPEN_TAUS)
    hold = np.full_like(time, levels[0])
    for index in range(count):
        held = levels[index] + HOLD_KICK
        closed = closings[index] + RAMP / 2
        hold = np.where(time >= openings[index] + KICK_DELAY, held, hold)
        hold = np.where(time >= closed, levels[index + 1] + (held - levels[index + 1])
                        * decay(time, closed, SAR_CLOSE_TAUS[index]), hold)
        kick = OUT_KICK * decay(time, closings[index] + KICK_DELAY, KICK_TAU)
        next_step = steps[index + 1] if index + 1 < count else math.inf
        out = np.where((time >= closings[index] + KICK_DELAY) & (time < next_step), hold + kick, out)

    return {"time": time, "v(src)": source, "v(ctl)": control, "v(out)": out, "v(hold)": hold}


def input_node(time, steps, levels, kicks, scale=1.0):
    node = settling_response(time, steps, levels, [INPUT_TAU] * len(steps)) * scale
    for step, kick in zip(steps, kicks):
        distance = np.abs(time - (step + INPUT_KICK_AT)) / INPUT_KICK_SPAN
        node = node + kick * np.clip(1.0 - distance, 0.0, None)
    return node


def sar_kick_case(stop, rng, kicks=INPUT_KICKS, scale=1.0):
    # same SAR sequence, with v(in) added
    waveform = sar_case(stop, rng)
    _, steps, _ = sar_timing(len(SAR_OPEN_TAUS))
    corners = [step + INPUT_KICK_AT + offset for step in steps
               for offset in (-INPUT_KICK_SPAN, 0.0, INPUT_KICK_SPAN)]

    time = np.union1d(waveform["time"], corners)
    columns = {name: np.interp(time, waveform["time"], values) for name, values in waveform.items() if name != "time"}
    columns["v(in)"] = input_node(time, steps, alternating(len(steps)), kicks, scale)
    return {"time": time, **columns}


def coherent_case(stop, rng):
    time = jittered_grid(stop, COHERENT_STEP, rng)
    phase = 2 * math.pi * COHERENT_CYCLES * COHERENT_RATE / COHERENT_POINTS * time
    hold = (SINE_OFFSET + SINE_AMPLITUDE * np.sin(phase)
            + SINE_AMPLITUDE * 10 ** (COHERENT_THIRD / 20) * np.sin(3 * phase + 0.4))
    return {"time": time, "v(hold)": hold}


def code_level(code):
    return LOW + (code + 0.5) * RAMP_LSB


def ramp_case(stop_level, rng, falls=False):
    time = jittered_grid(RAMP_TIME * (stop_level - RAMP_START) / (RAMP_STOP - RAMP_START), RAMP_STEP, rng)
    source = RAMP_START + (RAMP_STOP - RAMP_START) * time / RAMP_TIME
    if falls:
        middle = time.size // 2
        source[middle] = source[middle - 1] - 1e-4
    bump = RAMP_BUMP * RAMP_LSB * np.exp(-0.5 * ((source - code_level(RAMP_BUMP_CODE))
                                                 / (RAMP_BUMP_WIDTH * RAMP_LSB)) ** 2)
    hold = RAMP_OFFSET + RAMP_GAIN * source + bump
    return {"time": time, "v(src)": source, "v(hold)": hold}


def overload_edges():
    """Edges of the source: into the first hold, back, into the second hold, back."""
    first = OVERLOAD_LEAD
    return [first, first + OVERLOAD_HOLD, first + OVERLOAD_HOLD + OVERLOAD_WINDOW,
            first + 2 * OVERLOAD_HOLD + OVERLOAD_WINDOW]


def overload_case(order, taus, rng, stop=None):
    edges = overload_edges()
    stop = edges[-1] + OVERLOAD_WINDOW if stop is None else stop
    kicks = [edge + OVERLOAD_KICK_AT + offset for edge in edges for offset in (-INPUT_KICK_SPAN, 0.0, INPUT_KICK_SPAN)]
    time = simulator_grid(stop, [mark for edge in edges for mark in (edge, edge + RAMP / 2, edge + RAMP)] + kicks, rng)

    first, second = order
    held = {side: OVERLOAD_LEVELS[side][0] for side in order}
    back = {side: OVERLOAD_LEVELS[side][1] for side in order}
    source = step_source(time, edges, [back[first], held[first], back[first], held[second], back[second]])

    out_levels = [back[first], OVERLOAD_OUT[first], back[first] + OVERLOAD_FINAL[first],
                  OVERLOAD_OUT[second], back[second] + OVERLOAD_FINAL[second]]
    hold = settling_response(time, edges, out_levels,
                             [OVERLOAD_ENTRY_TAU, taus[first], OVERLOAD_ENTRY_TAU, taus[second]])

    node = settling_response(time, edges, [back[first], held[first], back[first], held[second], back[second]],
                             [INPUT_TAU] * len(edges))
    planted = [OVERLOAD_DIP[first], OVERLOAD_KICKS[first], OVERLOAD_DIP[second], OVERLOAD_KICKS[second]]
    for edge, kick in zip(edges, planted):
        distance = np.abs(time - (edge + OVERLOAD_KICK_AT)) / INPUT_KICK_SPAN
        node = node + kick * np.clip(1.0 - distance, 0.0, None)

    idd = OVERLOAD_IDD
    supply = -settling_response(time, edges, [idd["rest"], idd[first], idd["rest"], idd[second], idd["rest"]],
                                [OVERLOAD_IDD_TAU] * len(edges))
    return {"time": time, "v(src)": source, "v(in)": node, "v(hold)": hold, "i(vdd)": supply}


def sar_stop(closed_time):
    _, _, closings = sar_timing(len(SAR_OPEN_TAUS))
    return closings[-1] + RAMP / 2 + closed_time


# ------------------------------------------------------------------------------
# Writers
# ------------------------------------------------------------------------------

def banner(name):
    return f"# generated by tests/cases/make_cases.py, do not edit ({name})\n"


def wrdata_text(columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    header = "".join(f" {name:<15s}" for name in columns) + "\n"
    rows = zip(*columns.values())
    return header + "".join("".join(f" {value:.8e} " for value in row) + "\n" for row in rows)


def write_cases(folder=HERE):
    rng = np.random.default_rng(SEED)
    folder = Path(folder)
    waveforms = {
        "step_tau20.txt":    step_case([STEP_EDGE], [STEP_TAU], STEP_STOP, rng),
        "rise_slow.txt":     step_case(PAIR_EDGES[:2], RISE_SLOW_TAUS, PAIR_EDGES[2], rng),
        "fall_slow.txt":     step_case(PAIR_EDGES, FALL_SLOW_TAUS, PAIR_EDGES[-1] + 1000e-9, rng),
        "settle_cut.txt":    step_case(PAIR_EDGES[:2], RISE_SLOW_TAUS, CUT_STOP, rng),
        "sine_second.txt":   sine_case(2, SECOND_DBC, rng),
        "sine_third.txt":    sine_case(3, THIRD_DBC, rng),
        "sar.txt":           sar_case(sar_stop(SAR_PERIOD - SAR_STEP_DELAY - SAR_OPEN_SPAN - RAMP / 2), rng),
        "sar_cut.txt":       sar_case(sar_stop(SAR_CUT_CLOSED), rng),
        "sar_kick.txt":      sar_kick_case(sar_stop(SAR_PERIOD - SAR_STEP_DELAY - SAR_OPEN_SPAN - RAMP / 2), rng),
        "sar_kick_short.txt": sar_kick_case(sar_stop(SAR_PERIOD - SAR_STEP_DELAY - SAR_OPEN_SPAN - RAMP / 2), rng,
                                            [0.0] * len(INPUT_KICKS), INPUT_SHORT),
    }
    texts = {name: banner(name) + wrdata_text(columns) for name, columns in waveforms.items()}

    # broken files
    whole = texts["rise_slow.txt"]
    rows = whole.splitlines(keepends=True)
    last = rows[-1].split()
    texts["cut_mid_row.txt"] = banner("cut_mid_row.txt") + "".join(rows[1:-1]) + f" {last[0]}  {last[1]}"
    texts["cut_mid_number.txt"] = (banner("cut_mid_number.txt") + "".join(rows[1:-1])
                                   + f" {last[0]}  {last[1]}  {last[2][:5]}")
    texts["time_backwards.txt"] = banner("time_backwards.txt") + "".join(rows[1:200]) + "".join(rows[150:160])
    texts["no_time.txt"] = banner("no_time.txt") + " v(src)          v(hold)\n" + "".join(
        " ".join(line.split()[1:]) + "\n" for line in rows[2:40])
    texts["not_number.txt"] = (banner("not_number.txt") + "".join(rows[1:30])
                               + rows[30].replace(rows[30].split()[2], "1.2345678-04", 1) + "".join(rows[31:60]))
    texts["no_rows.txt"] = banner("no_rows.txt") + rows[1]

    # long records, from a generator of their own so that the cases above keep their draws
    rng = np.random.default_rng(SEED + 1)
    whole_stop = COHERENT_LEAD + (COHERENT_POINTS + 1) / COHERENT_RATE
    records = {
        "coherent_third.txt": coherent_case(whole_stop, rng),
        "coherent_cut.txt":   coherent_case(whole_stop - COHERENT_SHORT, rng),
        "ramp_bump.txt":      ramp_case(RAMP_STOP, rng),
        "ramp_short.txt":     ramp_case(RAMP_SHORT_STOP, rng),
        "ramp_falls.txt":     ramp_case(RAMP_STOP, rng, falls=True),
    }
    texts.update({name: banner(name) + wrdata_text(columns) for name, columns in records.items()})
    ramp_rows = texts["ramp_bump.txt"].splitlines(keepends=True)

    # ringing steps, from a generator of their own
    rng = np.random.default_rng(SEED + 2)
    ringing = {
        "ring_rise.txt": ringing_case(PAIR_EDGES[:2], RISE_RINGS, PAIR_EDGES[2], rng),
        "ring_fall.txt": ringing_case(PAIR_EDGES[:2], FALL_RINGS, PAIR_EDGES[2], rng),
        "sar_ring.txt":  sar_ringing_case(sar_stop(SAR_PERIOD - SAR_STEP_DELAY - SAR_OPEN_SPAN - RAMP / 2), rng),
    }
    texts.update({name: banner(name) + wrdata_text(columns) for name, columns in ringing.items()})
    texts["ramp_cut.txt"] = banner("ramp_cut.txt") + "".join(ramp_rows[1:-1]) + ramp_rows[-1][:30]

    # overload records, from a generator of their own as well
    rng = np.random.default_rng(SEED + 3)
    overloads = {name: overload_case(order, taus, rng) for name, (order, taus) in OVERLOAD_TAUS.items()}
    order, taus = OVERLOAD_TAUS["overload_lh_first.txt"]
    edges = overload_edges()
    overloads["overload_cut.txt"] = overload_case(order, taus, rng, edges[-1] + RAMP / 2 + OVERLOAD_CUT_WINDOW)
    overloads["overload_cut_hold.txt"] = overload_case(order, taus, rng, edges[2] + OVERLOAD_CUT_HOLD)
    overloads["overload_no_supply.txt"] = {name: values for name, values in overloads["overload_lh_first.txt"].items()
                                           if name != "i(vdd)"}
    texts.update({name: banner(name) + wrdata_text(columns) for name, columns in overloads.items()})

    for name, text in texts.items():
        (folder / name).write_text(text)
    return sorted(texts)


if __name__ == "__main__":
    for name in write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE):
        print(name)
