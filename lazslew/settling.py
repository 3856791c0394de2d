# ------------------------------------------------------------------------------
# settling.py : settling time after stimulus edges
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

FINAL_SPAN      = 20e-9     # s, averaged for the final value
LEVEL_TOLERANCE = 0.01      # of the swing, for the start of a transition

# Windows cut from a pulse source differ by its rise and fall times, so a window may fall 1 % short of
# the longest of the others before the record counts as cut short.
WINDOW_SLACK    = 0.01


class SettlingError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    time: float         # midpoint crossing
    rising: bool
    departure: float    # last sample at the old level

    @property
    def direction(self):
        return "rising" if self.rising else "falling"


@dataclass(frozen=True)
class Window:
    edge: Edge
    end: float

    @property
    def length(self):
        return self.end - self.edge.time


@dataclass(frozen=True)
class Settling:
    window: Window
    final: float
    time: float


def ns(seconds):
    return f"{seconds * 1e9:.1f} ns"


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def find_edges(time, stimulus):
    low, high = float(np.min(stimulus)), float(np.max(stimulus))
    swing = high - low
    if swing <= 0:
        raise SettlingError(f"the stimulus is flat at {low:.6g} V and has no edges")

    middle = (low + high) / 2
    above = stimulus >= middle
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - stimulus[index]) / (stimulus[index + 1] - stimulus[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        rising = bool(above[index + 1])

        # start of the transition
        old = low if rising else high
        settled = np.flatnonzero(np.abs(stimulus[:index + 1] - old) <= LEVEL_TOLERANCE * swing)
        departure = time[settled[-1]] if settled.size else time[0]

        edges.append(Edge(float(crossing), rising, float(departure)))
    return edges


def edge_windows(edges, record_end):
    # A window stops where the next edge leaves its old level, before any disturbance of that edge.
    ends = [edge.departure for edge in edges[1:]] + [record_end]
    return [Window(edge, float(end)) for edge, end in zip(edges, ends)]


def minimum_windows(windows, given=None):
    if given is not None:
        return [given] * len(windows)
    if len(windows) < 2:
        raise SettlingError("a single edge gives no other window to compare its length with, "
                            "so a minimum window must be given")

    lengths = [window.length for window in windows]
    return [(1 - WINDOW_SLACK) * max(lengths[:index] + lengths[index + 1:]) for index in range(len(lengths))]


def check_windows(windows, minimum):
    if np.isscalar(minimum):
        minimum = [minimum] * len(windows)
    for window, needed in zip(windows, minimum):
        if window.length < needed:
            edge = window.edge
            raise SettlingError(f"record cut short, the {edge.direction} edge at {ns(edge.time)} has a window "
                                f"of {ns(window.length)}, at least {ns(needed)} needed")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def final_value(time, signal, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (end - start))


def settling_time(time, signal, start, end, band, span=FINAL_SPAN):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise SettlingError(f"the window from {ns(start)} to {ns(end)} holds fewer than two samples")

    final = final_value(time, signal, max(start, end - span), end)
    window_time = time[inside]
    error = signal[inside] - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0, final

    last = outside[-1]
    if last == error.size - 1:
        raise SettlingError(f"the signal is still outside the {band * 1e3:.3g} mV band at the end of the "
                            f"window from {ns(start)} to {ns(end)}")

    # interpolate the exit through the band edge
    limit = math.copysign(band, error[last])
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    exit_time = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(exit_time - start), final


def settle_windows(time, signal, windows, band, minimum, span=FINAL_SPAN):
    check_windows(windows, minimum)

    results = []
    for window in windows:
        try:
            duration, final = settling_time(time, signal, window.edge.time, window.end, band, span)
        except SettlingError as error:
            raise SettlingError(f"{window.edge.direction} edge at {ns(window.edge.time)}: {error}") from None
        results.append(Settling(window, final, duration))
    return results


def worst_settling(time, signal, windows, band, minimum, span=FINAL_SPAN):
    return max(settle_windows(time, signal, windows, band, minimum, span), key=lambda result: result.time)


# ------------------------------------------------------------------------------
# Slew rate
# ------------------------------------------------------------------------------

def crossing(time, signal, start, end, level, rising):
    inside = np.flatnonzero((time >= start) & (time <= end))
    if inside.size < 2:
        raise SettlingError(f"the window from {ns(start)} to {ns(end)} holds fewer than two samples")

    values = signal[inside]
    beyond = values >= level if rising else values <= level
    if not beyond.any():
        return None
    first = int(np.argmax(beyond))
    if first == 0:
        return float(time[inside[0]])

    # interpolate between the samples either side
    index = inside[first]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def step_levels(time, signal, window):
    """(level before the edge, final level) of a step that moves the way its edge does."""
    edge = window.edge
    before = float(np.interp(edge.departure, time, signal))
    after = final_value(time, signal, max(edge.time, window.end - FINAL_SPAN), window.end)
    if (after > before) != edge.rising or after == before:
        raise SettlingError(f"the {edge.direction} edge at {ns(edge.time)} moves the signal the wrong way, "
                            f"from {before:.4f} V to {after:.4f} V")
    return before, after


def slew_rate(time, signal, window, low=0.2, high=0.8):
    """Mean slope between the low and high fractions of the step, in V/s."""
    edge = window.edge
    before, after = step_levels(time, signal, window)
    step = after - before

    times = []
    for fraction in (low, high):
        found = crossing(time, signal, edge.departure, window.end, before + fraction * step, edge.rising)
        if found is None:
            raise SettlingError(f"the {edge.direction} edge at {ns(edge.time)} never reaches "
                                f"{fraction:.0%} of its step")
        times.append(found)

    if times[1] <= times[0]:
        raise SettlingError(f"the {edge.direction} edge at {ns(edge.time)} passes {high:.0%} "
                            f"no later than {low:.0%} of its step")
    return abs(step) * (high - low) / (times[1] - times[0])


# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------

def overshoot(time, signal, window):
    """Largest excursion beyond the final value in the direction of the step, as a fraction of the step."""
    edge = window.edge
    before, after = step_levels(time, signal, window)
    step = after - before

    inside = (time >= edge.departure) & (time <= window.end)
    if np.count_nonzero(inside) < 2:
        raise SettlingError(f"the window from {ns(edge.departure)} to {ns(window.end)} holds fewer than two samples")
    beyond = (signal[inside] - after) if edge.rising else (after - signal[inside])
    return max(0.0, float(np.max(beyond))) / abs(step)


# ------------------------------------------------------------------------------

REST_SPAN = 100e-9      # s before the first edge, where the supply is read at rest


def step_charges(time, supply, windows, rest_span=REST_SPAN):
    """(supply at rest, charge above rest drawn in each window) from the supply current."""
    first = windows[0].edge.departure
    rest = (time >= first - rest_span) & (time < first)
    if time[0] > first - rest_span or np.count_nonzero(rest) < 2:
        raise SettlingError(f"the record holds less than {rest_span * 1e9:.0f} ns at rest before the first edge")
    at_rest = float(np.trapezoid(supply[rest], time[rest]) / (time[rest][-1] - time[rest][0]))

    charges = []
    for window in windows:
        inside = (time >= window.edge.departure) & (time <= window.end)
        charges.append(float(np.trapezoid(supply[inside] - at_rest, time[inside])))
    return at_rest, charges
