# ------------------------------------------------------------------------------
# spectrum.py : coherent-window harmonic distortion
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy.interpolate import CubicSpline

POINTS        = 4096
HARMONICS     = 9
PERIOD_SPREAD = 1e-3        # allowed relative spread of the source periods


class SpectrumError(ValueError):
    pass


def us(seconds):
    return f"{seconds * 1e6:.3f} us"


# ------------------------------------------------------------------------------
# Source period
# ------------------------------------------------------------------------------

def rising_crossings(time, signal):
    middle = (np.min(signal) + np.max(signal)) / 2
    above = signal >= middle
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def find_period(time, signal):
    crossings = rising_crossings(time, signal)
    if crossings.size < 2:
        raise SpectrumError(f"the source crosses its midpoint upward {crossings.size} times, "
                            f"at least 2 are needed for a period")

    periods = np.diff(crossings)
    period = (crossings[-1] - crossings[0]) / periods.size
    if np.max(np.abs(periods - period)) > PERIOD_SPREAD * period:
        raise SpectrumError(f"the source is not periodic, its periods run from {us(periods.min())} "
                            f"to {us(periods.max())}")
    return float(period)


def last_cycles(time, signal, cycles):
    period = find_period(time, signal)
    end = rising_crossings(time, signal)[-1]
    start = end - cycles * period

    # allow for rounding of the time column
    if start < time[0] - 1e-6 * period:
        whole = math.floor((end - time[0]) / period + 1e-6)
        raise SpectrumError(f"the record holds {whole} whole cycles of {us(period)} before its last cycle "
                            f"boundary at {us(end)}, {cycles} asked")
    return float(max(start, time[0])), period


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def resample(time, signal, start, stop, points):
    # A cubic spline keeps the interpolation error of 10 ns simulator steps far below -100 dBc, where a
    # straight line between the points would not.
    grid = start + (stop - start) * np.arange(points) / points
    return CubicSpline(time, signal)(grid)


def harmonic_levels(time, signal, frequency, start, cycles, harmonics=HARMONICS, points=POINTS):
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] + 1e-9 * (stop - start):
        held = (time[-1] - max(start, time[0])) * frequency
        raise SpectrumError(f"the window of {cycles} cycles from {us(start)} runs to {us(stop)}, "
                            f"the record holds {held:.2f} cycles there (from {us(time[0])} to {us(time[-1])})")

    samples = resample(time, signal, start, stop, points)
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[cycles]
    if fundamental <= 0 or np.argmax(spectrum[1:]) + 1 != cycles:
        raise SpectrumError(f"the largest tone of the signal is not at {frequency / 1e3:.4g} kHz")

    # harmonics below Nyquist only
    levels = {}
    for order in range(2, harmonics + 1):
        if order * cycles < points / 2:
            levels[order] = float(20 * np.log10(max(spectrum[order * cycles], 1e-300) / fundamental))
    return levels


def thd_dbc(time, signal, frequency, start, cycles, harmonics=HARMONICS, points=POINTS):
    levels = harmonic_levels(time, signal, frequency, start, cycles, harmonics, points)
    if not levels:
        raise SpectrumError(f"no harmonic lies below Nyquist with {points} points over {cycles} cycles")
    return float(10 * np.log10(sum(10 ** (level / 10) for level in levels.values())))
