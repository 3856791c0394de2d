# ------------------------------------------------------------------------------
# linearity.py : end-point INL of a slow ramp
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

RANGE_LOW  = 0.4            # V
RANGE_SPAN = 1.2            # V
BITS       = 10


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    levels:     np.ndarray      # V, input level of each code
    deviations: np.ndarray      # LSB, from the end-point line
    inl_lsb:    float           # largest deviation, with its sign
    level:      float           # V, where it lies
    gain:       float           # slope of the end-point line


def lsb(span=RANGE_SPAN, bits=BITS):
    return span / 2 ** bits


def code_levels(low=RANGE_LOW, span=RANGE_SPAN, bits=BITS):
    """Middle of each code of the range."""
    return low + (np.arange(2 ** bits) + 0.5) * lsb(span, bits)


def transfer(source, output, levels):
    """Output at each input level, read off a record whose source rises throughout."""
    source, output = np.asarray(source, dtype=float), np.asarray(output, dtype=float)
    if source.shape != output.shape:
        raise LinearityError(f"the source holds {source.size} points and the output {output.size}")
    if source.size < 2:
        raise LinearityError(f"the record holds {source.size} points, a ramp needs at least 2")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise LinearityError("the record holds a value that is not a finite number")

    if source.min() > levels[0] or source.max() < levels[-1]:
        raise LinearityError(f"the ramp runs from {source.min():.4f} V to {source.max():.4f} V, the codes need "
                             f"{levels[0]:.4f} V to {levels[-1]:.4f} V")
    falls = np.flatnonzero(np.diff(source) <= 0)
    if falls.size:
        at = int(falls[0])
        raise LinearityError(f"the source does not rise from sample {at} to sample {at + 1} ({source[at]:.6f} V, "
                             f"then {source[at + 1]:.6f} V), so the ramp is not monotonic")
    return np.interp(levels, source, output)


def end_point_inl(levels, output, step):
    """Deviation of each code from the line through the first and last, in units of step."""
    levels, output = np.asarray(levels, dtype=float), np.asarray(output, dtype=float)
    if levels.size < 3 or levels.shape != output.shape:
        raise LinearityError(f"{levels.size} levels and {output.size} outputs, at least 3 of each needed")
    gain = (output[-1] - output[0]) / (levels[-1] - levels[0])
    line = output[0] + gain * (levels - levels[0])
    deviations = (output - line) / step

    largest = int(np.argmax(np.abs(deviations)))
    return Linearity(levels, deviations, float(deviations[largest]), float(levels[largest]), float(gain))


def ramp_inl(source, output, low=RANGE_LOW, span=RANGE_SPAN, bits=BITS):
    levels = code_levels(low, span, bits)
    return end_point_inl(levels, transfer(source, output, levels), lsb(span, bits))
