# ------------------------------------------------------------------------------
# spectrum.py : coherent-window harmonic distortion
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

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


# ------------------------------------------------------------------------------
# Coherent records
# ------------------------------------------------------------------------------

@dataclass
class Distortion:
    thd_dbc:     float
    sfdr_dbc:    float          # carrier over the largest spur, positive
    spur_bin:    int
    sndr_db:     float
    harmonics:   dict           # order to level in dBc
    carrier:     float          # V^2, power of the carrier
    noise_power: float          # V^2, added to the record's own spurs for SNDR


def coherent_samples(time, signal, start, rate, points):
    """Samples at start + n / rate from a simulator record, on a cubic spline."""
    stop = start + points / rate
    last = stop - 1 / rate
    if time.size < 4:
        raise SpectrumError(f"the record holds {time.size} points, too few to sample")
    if time[0] > start or time[-1] < last:
        raise SpectrumError(f"the record runs from {us(time[0])} to {us(time[-1])}, the window of {points} "
                            f"samples needs {us(start)} to {us(last)}")
    return resample(time, signal, start, stop, points)


def coherent_spectrum(samples, cycles):
    """One-sided power of each bin in V^2, so that a sine of amplitude A gives A^2 / 2 in its bin."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 8:
        raise SpectrumError(f"{points} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError(f"sample {int(np.flatnonzero(~np.isfinite(samples))[0])} is not a finite number")
    if not 0 < cycles < points / 2:
        raise SpectrumError(f"{cycles} cycles do not fit below Nyquist in {points} samples")
    if math.gcd(cycles, points) != 1:
        raise SpectrumError(f"{cycles} cycles and {points} samples share the factor {math.gcd(cycles, points)}, "
                            f"so the record repeats itself and its harmonics fall on one another")

    power = 2 * np.abs(np.fft.rfft(samples) / points) ** 2
    power[0] /= 2
    if points % 2 == 0:
        power[-1] /= 2

    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise SpectrumError(f"the largest tone is in bin {largest}, not in the carrier bin {cycles}")
    return power


def harmonic_bins(cycles, points, harmonics=HARMONICS):
    """Bin of each harmonic once folded into the first Nyquist band, skipping DC and the carrier."""
    bins = {}
    for order in range(2, harmonics + 1):
        folded = (order * cycles) % points
        folded = min(folded, points - folded)
        if folded not in (0, cycles) and folded not in bins.values():
            bins[order] = folded
    return bins


def coherent_figures(samples, cycles, harmonics=HARMONICS, noise_power=0.0):
    if not (math.isfinite(noise_power) and noise_power >= 0):
        raise SpectrumError(f"the noise power {noise_power} V^2 must be finite and not negative")
    power = coherent_spectrum(samples, cycles)
    carrier = float(power[cycles])
    bins = harmonic_bins(cycles, len(samples), harmonics)

    # everything but DC and the carrier
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    spur = int(np.argmax(others))

    floor = 1e-300
    levels = {order: float(10 * np.log10(max(power[index], floor) / carrier)) for order, index in bins.items()}
    return Distortion(
        thd_dbc=float(10 * np.log10(max(sum(power[index] for index in bins.values()), floor) / carrier)),
        sfdr_dbc=float(10 * np.log10(carrier / max(others[spur], floor))),
        spur_bin=spur,
        sndr_db=float(10 * np.log10(carrier / max(others.sum() + noise_power, floor))),
        harmonics=levels,
        carrier=carrier,
        noise_power=float(noise_power))


def difference_dbc(first, second, carrier):
    """Mean power of the difference of two sampled records, relative to the carrier power."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise SpectrumError(f"records of {first.size} and {second.size} samples cannot be compared")
    return float(10 * np.log10(max(np.mean((first - second) ** 2), 1e-300) / carrier))


def periodic_residual(time, signal, start, period, points=400):
    """Largest change of the signal over one period from start, which a start-up leaves behind."""
    if start < time[0] or start + 2 * period > time[-1]:
        raise SpectrumError(f"the record from {us(time[0])} to {us(time[-1])} holds no two periods of "
                            f"{us(period)} from {us(start)}")
    spline = CubicSpline(time, signal)
    grid = start + period * np.arange(points) / points
    return float(np.max(np.abs(spline(grid + period) - spline(grid))))
