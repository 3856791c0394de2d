# ------------------------------------------------------------------------------
# post.py : post scripts of the waveform benches
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lazslew.settling import (Edge, Settling, SettlingError, Window, crossing, edge_windows, final_value, find_edges,
                              minimum_windows, ns, overshoot, settle_windows, settling_time, slew_rate, step_charges)
from lazslew.spectrum import SpectrumError, last_cycles, thd_dbc, us
from lazslew.waveform import WaveformError, read_waveform

SETTLE_BAND  = 0.18e-3      # V
ACQUIRE_BAND = 0.59e-3      # V
KICK_REACH   = 1e-3         # V, short of the source level that counts as reached
SOURCE_OHM   = 10e3         # the benches' source resistor
WAKE_IDD_AT  = 10e-6        # s after pd falls, start of the supply reading
WAKE_IDD_FOR = 0.5e-6       # s, length of the supply reading


class PostError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise PostError(message)


def waveform_path(name):
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / name


def seconds(nanoseconds):
    return None if nanoseconds is None else nanoseconds * 1e-9


def worst(results):
    return max(results, key=lambda result: result.time)


# ------------------------------------------------------------------------------
# settle
# ------------------------------------------------------------------------------

def largest_overshoot(time, signal, windows):
    """(fraction of the step, edge) of the window that overshoots most."""
    return max(((overshoot(time, signal, window), window.edge) for window in windows), key=lambda pair: pair[0])


def settle_record(name, min_window_ns, charge=False):
    waveform = read_waveform(waveform_path(name), ["v(src)", "v(hold)"] + (["i(vdd)"] if charge else []))
    time = waveform["time"]

    windows = edge_windows(find_edges(time, waveform["v(src)"]), time[-1])
    minimum = minimum_windows(windows, seconds(min_window_ns))
    results = settle_windows(time, waveform["v(hold)"], windows, SETTLE_BAND, minimum)
    slews = [(slew_rate(time, waveform["v(hold)"], window), window.edge) for window in windows]
    overshoots = largest_overshoot(time, waveform["v(hold)"], windows)
    if not charge:
        return worst(results), len(windows), min(slews, key=lambda slew: slew[0]), overshoots

    # ngspice gives the current into the source's positive pin, so the supply draws its negative
    at_rest, charges = step_charges(time, -waveform["i(vdd)"], windows)
    return (worst(results), len(windows), min(slews, key=lambda slew: slew[0]), overshoots,
            (at_rest, max(zip(charges, windows), key=lambda pair: pair[0])))


def settle(options):
    results = {name: settle_record(name, options.min_window_ns, options.charge)
               for name in options.records or ["settle.txt"]}
    name = max(results, key=lambda key: results[key][0].time)
    result, count = results[name][:2]

    edge = result.window.edge
    print(f"settle: worst of {count} edges in {name} is the {edge.direction} edge at {ns(edge.time)}")
    print(f"time_ns = {result.time * 1e9:.4f}")

    if options.slew:
        slowest = min(results, key=lambda key: results[key][2][0])
        rate, edge = results[slowest][2]
        print(f"settle: slowest 20 to 80 % slew in {slowest} is the {edge.direction} edge at {ns(edge.time)}")
        print(f"slew_vus = {rate * 1e-6:.4f}")

    if options.overshoot:
        largest = max(results, key=lambda key: results[key][3][0])
        fraction, edge = results[largest][3]
        print(f"settle: largest overshoot in {largest} is on the {edge.direction} edge at {ns(edge.time)}")
        print(f"overshoot_pct = {fraction * 100:.4f}")

    if options.charge:
        at_rest, (charge, window) = results[name][4]
        print(f"settle: most supply charge in {name} on the {window.edge.direction} edge at {ns(window.edge.time)}")
        print(f"idle_ua = {at_rest * 1e6:.4f}")
        print(f"step_charge_pc = {charge * 1e12:.4f}")


# ------------------------------------------------------------------------------
# acquire
# ------------------------------------------------------------------------------

def sar_cycles(switch_edges, source_edges, record_start):
    cycles = []
    used = set()
    for index, closing in enumerate(switch_edges):
        if not closing.rising:
            continue
        opened = switch_edges[index - 1].time if index > 0 else record_start
        steps = [step for step in source_edges if opened < step.time < closing.time]
        if len(steps) != 1:
            raise PostError(f"the open phase from {ns(opened)} to the closing edge at {ns(closing.time)} "
                            f"holds {len(steps)} v(src) edges, exactly one expected")
        following = switch_edges[index + 1].departure if index + 1 < len(switch_edges) else None
        cycles.append((steps[0], closing, following))
        used.add(steps[0])

    if not cycles:
        raise PostError("v(ctl) has no closing edge")
    for step in source_edges:
        if step not in used:
            where = "after the last closing edge" if step.time > cycles[-1][1].time else "while the switch is closed"
            raise PostError(f"the {step.direction} v(src) edge at {ns(step.time)} falls {where}, "
                            f"outside every complete open phase")
    return cycles


def phase(label, time, signal, windows, given):
    try:
        return settle_windows(time, signal, windows, ACQUIRE_BAND, minimum_windows(windows, given))
    except SettlingError as error:
        raise PostError(f"{label}: {error}") from None


def acquire(options):
    columns = ["v(src)", "v(ctl)", "v(out)", "v(hold)"]
    waveform = read_waveform(waveform_path("acquire.txt"), columns)
    time = waveform["time"]

    switch_edges = find_edges(time, waveform["v(ctl)"])
    source_edges = find_edges(time, waveform["v(src)"])
    cycles = sar_cycles(switch_edges, source_edges, time[0])

    # open switch, from the step to the closing edge
    open_windows = [Window(step, closing.departure) for step, closing, _ in cycles]
    open_results = phase("open switch, v(out) after the v(src) edges", time, waveform["v(out)"],
                         open_windows, seconds(options.min_open_ns))
    open_worst = worst(open_results)

    # closed switch, from the closing edge to the next opening
    closed_windows = [Window(closing, time[-1] if following is None else following)
                      for _, closing, following in cycles]
    closed_results = phase("closed switch, v(hold) after the v(ctl) closing edges", time, waveform["v(hold)"],
                           closed_windows, seconds(options.min_closed_ns))
    closed_worst = worst(closed_results)
    closed_step = cycles[closed_results.index(closed_worst)][0]

    # input kick before any figure, so a failure prints none
    worst_kick = None
    if options.kick:
        worst_kick = kick(read_waveform(waveform_path("acquire.txt"), ["v(src)", "v(in)"]), source_edges)

    open_overshoot = None
    if options.overshoot:
        open_overshoot = largest_overshoot(time, waveform["v(out)"], open_windows)

    step = open_worst.window.edge
    print(f"acquire: {len(cycles)} cycles, worst open settling after the {step.direction} step at {ns(step.time)}")
    print(f"acquire: worst closed settling after the {closed_step.direction} step, "
          f"closing edge at {ns(closed_worst.window.edge.time)}")
    print(f"open_time_ns = {open_worst.time * 1e9:.4f}")
    print(f"time_ns = {closed_worst.time * 1e9:.4f}")

    if open_overshoot is not None:
        fraction, edge = open_overshoot
        print(f"acquire: largest open overshoot after the {edge.direction} step at {ns(edge.time)}")
        print(f"open_overshoot_pct = {fraction * 100:.4f}")

    if worst_kick is not None:
        excursion, charge, edge = worst_kick
        print(f"acquire: largest input kick after the {edge.direction} edge at {ns(edge.time)}")
        print(f"in_kick_mv = {excursion * 1e3:.4f}")
        print(f"in_kick_pc = {charge * 1e12:.4f}")


def kick(waveform, source_edges):
    """Largest swing of the input node from its source level once it has first come within reach of it."""
    time, source, node = waveform["time"], waveform["v(src)"], waveform["v(in)"]

    worst_kick = None
    for window in edge_windows(source_edges, time[-1]):
        edge = window.edge
        level = float(np.interp(window.end, time, source))
        short = -KICK_REACH if edge.rising else KICK_REACH
        reached = crossing(time, node, edge.departure, window.end, level + short, edge.rising)
        if reached is None:
            raise PostError(f"v(in) never reaches the source level of {level:.4f} V after the "
                            f"{edge.direction} edge at {ns(edge.time)}")

        after = (time > reached) & (time <= window.end)
        times = np.concatenate(([reached], time[after]))
        deviation = np.concatenate(([np.interp(reached, time, node)], node[after])) - level
        excursion = float(np.max(np.abs(deviation)))
        if worst_kick is None or excursion > worst_kick[0]:
            worst_kick = (excursion, kick_charge(times, deviation), edge)

    return worst_kick


def kick_charge(time, deviation):
    """Charge pushed back through the source resistor, on the side of the larger excursion."""
    side = np.sign(deviation[np.argmax(np.abs(deviation))])
    return float(np.trapezoid(np.clip(side * deviation, 0.0, None), time)) / SOURCE_OHM


# ------------------------------------------------------------------------------
# thd
# ------------------------------------------------------------------------------

def thd(options):
    if options.cycles < 1:
        raise PostError(f"--cycles must be 1 or more, got {options.cycles}")
    waveform = read_waveform(waveform_path("thd.txt"), ["v(src)", "v(hold)"])
    time = waveform["time"]

    start, period = last_cycles(time, waveform["v(src)"], options.cycles)
    value = thd_dbc(time, waveform["v(hold)"], 1 / period, start, options.cycles)

    print(f"thd: {options.cycles} cycles of {1e-3 / period:.4f} kHz from {us(start)}")
    print(f"thd_dbc = {value:.4f}")


# ------------------------------------------------------------------------------
# wake
# ------------------------------------------------------------------------------

def wake_cases(waveform):
    """(case, pd, hold, supply current) for hold1, hold2 and so on, with pd of their own or shared."""
    cases = []
    while f"v(hold{len(cases) + 1})" in waveform:
        case = len(cases) + 1
        pd = waveform.get(f"v(pd{case})", waveform.get("v(pd)"))
        if pd is None:
            raise PostError(f"case {case} has neither v(pd{case}) nor a shared v(pd)")
        if f"i(vdd{case})" not in waveform:
            raise PostError(f"case {case} has no i(vdd{case})")
        cases.append((case, pd, waveform[f"v(hold{case})"], waveform[f"i(vdd{case})"]))
    if not cases:
        raise PostError("the record holds no v(hold1)")
    return cases


def wake_case(time, pd, hold, supply):
    """(wake edge, settling, supply current) after the last falling edge of pd."""
    edges = find_edges(time, pd)
    if not edges or edges[-1].rising or not edges[0].rising:
        raise PostError("pd must rise first and fall last")
    edge = edges[-1]

    end = float(time[-1])
    needed = WAKE_IDD_AT + WAKE_IDD_FOR
    if end - edge.time < needed:
        raise PostError(f"record cut short, it ends {ns(end - edge.time)} after pd falls at {ns(edge.time)}, "
                        f"at least {ns(needed)} needed")
    duration, final = settling_time(time, hold, edge.time, end, ACQUIRE_BAND)

    # ngspice gives the current into the source's positive pin, so the supply draws its negative
    start = edge.time + WAKE_IDD_AT
    current = final_value(time, -supply, start, start + WAKE_IDD_FOR)
    return edge, Settling(Window(edge, end), final, duration), current


def wake(options):
    waveform = read_waveform(waveform_path(options.record), ["v(hold1)"])
    time = waveform["time"]

    results = []
    for case, pd, hold, supply in wake_cases(waveform):
        try:
            edge, settled, current = wake_case(time, pd, hold, supply)
        except (PostError, SettlingError) as error:
            raise PostError(f"case {case}: {error}") from None
        print(f"wake: case {case}, pd falls at {ns(edge.time)}, hold settles at {settled.final:.4f} V "
              f"in {ns(settled.time)}, supply {current * 1e6:.2f} uA after {WAKE_IDD_AT * 1e6:g} us")
        results.append((case, settled.time, current))

    slowest = max(results, key=lambda result: result[1])
    hungriest = max(results, key=lambda result: result[2])
    print(f"wake: slowest is case {slowest[0]}, largest supply is case {hungriest[0]}")
    print(f"time_ns = {slowest[1] * 1e9:.4f}")
    print(f"idd_ua = {hungriest[2] * 1e6:.4f}")


# ------------------------------------------------------------------------------
# overload
# ------------------------------------------------------------------------------

# The input range is 0.4 to 1.6 V, so a source held below 0.2 V or above 2.0 V holds the input beyond it.
OVERLOAD_BELOW = 0.2        # V
OVERLOAD_ABOVE = 2.0        # V
PLATEAU_TOLERANCE = 1e-4    # V, a source level within this of where it began is flat
PLATEAU_SPAN   = 50e-9      # s, the shortest flat stretch that counts as a level
HOLD_LATE      = 0.5e-6     # s, at the end of each hold, where the supply is averaged


@dataclass(frozen=True)
class Plateau:
    level: float
    start: float        # first sample at the level
    end: float          # last sample at the level

    @property
    def side(self):
        return "low" if self.level < OVERLOAD_BELOW else "high" if self.level > OVERLOAD_ABOVE else None


def plateaus(time, source):
    """Flat stretches of the source of at least PLATEAU_SPAN, in their order."""
    found = []
    index, count = 0, len(time)
    while index < count:
        stop = index
        while stop + 1 < count and abs(source[stop + 1] - source[index]) <= PLATEAU_TOLERANCE:
            stop += 1
        if time[stop] - time[index] >= PLATEAU_SPAN:
            found.append(Plateau(float(np.median(source[index:stop + 1])), float(time[index]), float(time[stop])))
        index = stop + 1
    return found


def overload_returns(time, source):
    """(hold, return window) for each level held beyond the range, with the window on the level after it."""
    levels = plateaus(time, source)
    returns = []
    for index, hold in enumerate(levels):
        if hold.side is None:
            continue
        where = f"the {hold.side} hold at {hold.level:.4f} V from {ns(hold.start)}"
        if index + 1 == len(levels):
            raise PostError(f"record cut short, {where} lasts to the end of the record with no return")
        after = levels[index + 1]
        if after.side is not None:
            raise PostError(f"{where} is followed by another level beyond the range, {after.level:.4f} V")
        if hold.end - hold.start < 2 * HOLD_LATE:
            raise PostError(f"{where} lasts {ns(hold.end - hold.start)}, at least {ns(2 * HOLD_LATE)} needed")

        rising = after.level > hold.level
        middle = crossing(time, source, hold.end, after.start, (hold.level + after.level) / 2, rising)
        edge = Edge(middle, rising, hold.end)
        returns.append((hold, Window(edge, after.end)))

    sides = [hold.side for hold, _ in returns]
    for side, beyond in (("low", f"below {OVERLOAD_BELOW} V"), ("high", f"above {OVERLOAD_ABOVE} V")):
        if sides.count(side) != 1:
            raise PostError(f"the source is held {beyond} {sides.count(side)} times, exactly once expected "
                            f"(record cut short or not the overload stimulus)")
    return returns


def overload(options):
    columns = ["v(src)", "v(in)", "v(hold)", "i(vdd)"]
    waveform = read_waveform(waveform_path("overload.txt"), columns)
    time, source, node = waveform["time"], waveform["v(src)"], waveform["v(in)"]

    returns = overload_returns(time, source)
    windows = [window for _, window in returns]
    settled = settle_windows(time, waveform["v(hold)"], windows, ACQUIRE_BAND,
                             minimum_windows(windows, seconds(options.min_window_ns)))

    figures = {}
    for (hold, window), result in zip(returns, settled):
        # input kick after the return, by the acquire post's rule, on the record up to the end of the window
        last = int(np.searchsorted(time, window.end, side="right"))
        part = {"time": time[:last], "v(src)": source[:last], "v(in)": node[:last]}
        try:
            excursion = kick(part, [window.edge])[0]
        except (PostError, SettlingError) as error:
            raise PostError(f"{hold.side} hold: {error}") from None

        # ngspice gives the current into the source's positive pin, so the supply draws its negative
        current = final_value(time, -waveform["i(vdd)"], hold.end - HOLD_LATE, hold.end)
        held = (time >= hold.start) & (time <= hold.end)
        extreme = float(np.min(node[held]) if hold.side == "low" else np.max(node[held]))

        print(f"overload: {hold.side} hold at {hold.level:.4f} V from {ns(hold.start)} to {ns(hold.end)}, "
              f"v(in) reaches {extreme:.4f} V, supply {current * 1e6:.2f} uA late in the hold")
        print(f"overload: return to {float(np.interp(window.end, time, source)):.4f} V at {ns(window.edge.time)}, "
              f"hold settles at {result.final:.4f} V in {ns(result.time)}, input kick {excursion * 1e3:.1f} mV")
        figures[hold.side] = (result, excursion, current, extreme)

    slower = max(figures, key=lambda side: figures[side][0].time)
    print(f"overload: slower return is from the {slower} hold, at {ns(figures[slower][0].window.edge.time)}")
    print(f"time_ns = {figures[slower][0].time * 1e9:.4f}")
    print(f"kick_mv = {max(figures['low'][1], figures['high'][1]) * 1e3:.4f}")
    print(f"idd_low_ua = {figures['low'][2] * 1e6:.4f}")
    print(f"idd_high_ua = {figures['high'][2] * 1e6:.4f}")
    print(f"in_min_v = {figures['low'][3]:.4f}")
    print(f"in_max_v = {figures['high'][3]:.4f}")


# ------------------------------------------------------------------------------
# lpmode
# ------------------------------------------------------------------------------

LPMODE_QUIET = 3e-6         # s with no edge of v(src) or v(ctl) before the supply is read
LPMODE_READ  = 0.5e-6       # s, length of the supply reading
MODE_SPLIT   = 0.1          # least fraction by which the low-power copy draws less than the normal one

# mode after an lp edge, rising or not, with the supply and hold of the copy held in it
LPMODE_COPIES = {True:  ("low-power", "i(vddl)", "v(holdl)"),
                 False: ("normal",    "i(vddn)", "v(holdn)")}


@dataclass(frozen=True)
class Toggle:
    edge: Edge
    window: Window          # acquisition that holds the lp edge, from its closing edge to the next opening
    rest: tuple             # (start, end) of the supply reading

    @property
    def mode(self):
        return LPMODE_COPIES[self.edge.rising][0]


def lpmode_rest(edge, activity, stop):
    """Supply reading at the end of the first stretch after an lp edge with no edge of the sequence."""
    start = edge.time
    for mark in sorted([mark for mark in activity if mark.time > edge.time], key=lambda mark: mark.time) + [None]:
        end = stop if mark is None else min(mark.departure, stop)
        if end - start >= LPMODE_QUIET + LPMODE_READ:
            return end - LPMODE_READ, end
        if mark is None or mark.departure >= stop:
            break
        start = mark.time
    raise PostError(f"no rest of {ns(LPMODE_QUIET + LPMODE_READ)} follows the {edge.direction} lp edge at "
                    f"{ns(edge.time)} before {ns(stop)} (record cut short or not the lpmode sequence)")


def lpmode_toggles(time, lp, cycles, activity):
    """Each lp edge with its acquisition window and its rest, lp rising first."""
    try:
        edges = find_edges(time, lp)
    except SettlingError as error:
        raise PostError(f"v(lp): {error}") from None
    if len(edges) < 2 or not edges[0].rising:
        raise PostError(f"lp must rise and then fall, the record holds {len(edges)} lp edges"
                        + (f", the first falling at {ns(edges[0].time)}" if edges and not edges[0].rising else ""))

    toggles = []
    for index, edge in enumerate(edges):
        closed = [(closing, following) for _, closing, following in cycles
                  if closing.time < edge.time and (following is None or edge.time < following)]
        if not closed:
            raise PostError(f"the {edge.direction} lp edge at {ns(edge.time)} falls in no closed phase that "
                            f"follows a closing edge of the switch")
        closing, following = closed[0]
        window = Window(closing, float(time[-1]) if following is None else following)
        stop = edges[index + 1].departure if index + 1 < len(edges) else float(time[-1])
        toggles.append(Toggle(edge, window, lpmode_rest(edge, activity, stop)))
    return toggles


def lpmode_settling(time, hold, toggle, minimum):
    """Time from the lp edge until v(hold) stays within the band of its own final value."""
    edge, window = toggle.edge, toggle.window
    if window.length < minimum:
        raise PostError(f"record cut short, the acquisition that holds the {edge.direction} lp edge at "
                        f"{ns(edge.time)} lasts {ns(window.length)} from its closing edge, "
                        f"at least {ns(minimum)} needed")
    try:
        duration, final = settling_time(time, hold, edge.time, window.end, ACQUIRE_BAND)
    except SettlingError as error:
        raise PostError(f"{edge.direction} lp edge at {ns(edge.time)}: {error}") from None

    # a change after the output has settled would print a time that no acquisition took
    if abs(float(np.interp(edge.time, time, hold)) - final) <= ACQUIRE_BAND:
        raise PostError(f"v(hold) is already within {ACQUIRE_BAND * 1e3:g} mV of its final value at the "
                        f"{edge.direction} lp edge at {ns(edge.time)}, so the change falls in no acquisition")
    return Settling(window, final, duration)


@dataclass(frozen=True)
class ModeChange:
    toggle: Toggle
    settled: Settling
    supply: float           # A, at rest after the change
    held: float             # A, copy held in the new mode
    offset: float           # V, hold from the copy held in the new mode
    normal: float           # A, copy held in normal mode
    low: float              # A, copy held in low-power mode

    @property
    def error(self):
        return abs(self.supply - self.held) / self.held


def mode_change(time, waveform, toggle, minimum):
    settled = lpmode_settling(time, waveform["v(hold)"], toggle, minimum)

    # ngspice gives the current into the source's positive pin, so the supply draws its negative
    start, end = toggle.rest
    supply = {name: final_value(time, -waveform[name], start, end) for name in ("i(vdd)", "i(vddn)", "i(vddl)")}
    normal, low = supply["i(vddn)"], supply["i(vddl)"]
    if not 0 < low <= (1 - MODE_SPLIT) * normal:
        raise PostError(f"at rest from {ns(start)} the copy held in low-power mode draws {low * 1e6:.2f} uA "
                        f"and the normal one {normal * 1e6:.2f} uA, at least {MODE_SPLIT:.0%} less expected")

    _, current, hold = LPMODE_COPIES[toggle.edge.rising]
    offset = final_value(time, waveform["v(hold)"] - waveform[hold], start, end)
    return ModeChange(toggle, settled, supply["i(vdd)"], supply[current], offset, normal, low)


def lpmode(options):
    columns = ["v(src)", "v(ctl)", "v(lp)", "v(hold)", "i(vdd)", "i(vddn)", "i(vddl)", "v(holdn)", "v(holdl)"]
    waveform = read_waveform(waveform_path("lpmode.txt"), columns)
    time = waveform["time"]

    switch_edges = find_edges(time, waveform["v(ctl)"])
    source_edges = find_edges(time, waveform["v(src)"])
    cycles = sar_cycles(switch_edges, source_edges, time[0])
    toggles = lpmode_toggles(time, waveform["v(lp)"], cycles, switch_edges + source_edges)
    try:
        minimum = minimum_windows([toggle.window for toggle in toggles], seconds(options.min_window_ns))
    except SettlingError as error:
        raise PostError(str(error)) from None
    changes = [mode_change(time, waveform, toggle, needed) for toggle, needed in zip(toggles, minimum)]

    for change in changes:
        toggle, settled = change.toggle, change.settled
        edge = toggle.edge
        print(f"lpmode: lp {'rises' if edge.rising else 'falls'} at {ns(edge.time)}, "
              f"{ns(edge.time - toggle.window.edge.time)} after the switch closes, "
              f"hold settles at {settled.final:.4f} V {ns(settled.time)} later")
        print(f"lpmode: at rest in {toggle.mode} mode from {ns(toggle.rest[0])} to {ns(toggle.rest[1])}, supply "
              f"{change.supply * 1e6:.2f} uA against {change.held * 1e6:.2f} uA held in that mode, "
              f"hold {change.offset * 1e3:.3f} mV from the held copy")

    slowest = max(changes, key=lambda change: change.settled.time)
    largest = max(changes, key=lambda change: change.error)
    print(f"lpmode: slowest acquisition after the {slowest.toggle.edge.direction} lp edge, largest supply error "
          f"at rest in {largest.toggle.mode} mode, held supplies the larger of every rest")
    print(f"time_ns = {slowest.settled.time * 1e9:.4f}")
    print(f"supply_error_pct = {largest.error * 100:.4f}")
    print(f"idd_normal_ua = {max(change.normal for change in changes) * 1e6:.4f}")
    print(f"idd_lp_ua = {max(change.low for change in changes) * 1e6:.4f}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

BENCHES = {"settle": settle, "acquire": acquire, "thd": thd, "wake": wake, "overload": overload,
           "lpmode": lpmode}


def parse(argv):
    parser = Parser(prog="python -m lazslew.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--cycles", type=int, default=2, help="thd: whole cycles in the window")
    parser.add_argument("--min-window-ns", type=float, help="settle, overload and lpmode: shortest window accepted")
    parser.add_argument("--records", nargs="+", help="settle: waveform files, the worst of them is printed")
    parser.add_argument("--slew", action="store_true", help="settle: also print the slowest slew from 20 to 80 percent of the step")
    parser.add_argument("--charge", action="store_true", help="settle: also print the supply charge of the larger step, needs i(vdd)")
    parser.add_argument("--overshoot", action="store_true", help="settle and acquire: also print the largest overshoot of a step, in percent of it")
    parser.add_argument("--kick", action="store_true", help="acquire: also print the input kick, needs v(in)")
    parser.add_argument("--min-open-ns", type=float, help="acquire: shortest open window accepted")
    parser.add_argument("--min-closed-ns", type=float, help="acquire: shortest closed window accepted")
    parser.add_argument("--record", default="wake.txt", help="wake: waveform file with v(holdN), i(vddN) and v(pdN) or v(pd)")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    bench = argv[0] if argv else "post"
    try:
        options = parse(argv)
        BENCHES[options.bench](options)
    except (PostError, WaveformError, SettlingError, SpectrumError) as error:
        message = str(error)
    except Exception as error:
        message = f"{type(error).__name__}: {error}"
    else:
        return 0

    print(f"lazslew.post {bench}: {' '.join(message.split())}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
