# ------------------------------------------------------------------------------
# test_linearity.py : end-point INL of a slow ramp
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lazslew.linearity import LinearityError, code_levels, end_point_inl, lsb, ramp_inl, transfer

LSB = 1.2 / 1024


def ramp(points=20001, low=0.35, high=1.65):
    return np.linspace(low, high, points)


def bump(source, size, code, width=20):
    return size * LSB * np.exp(-0.5 * ((source - code_levels()[code]) / (width * LSB)) ** 2)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_codes_of_a_1v2_range():
    levels = code_levels()

    assert lsb() == pytest.approx(1.171875e-3)
    assert levels.size == 1024
    assert levels[0] == pytest.approx(0.4 + LSB / 2)
    assert levels[-1] == pytest.approx(1.6 - LSB / 2)


# ------------------------------------------------------------------------------
# Planted deviations
# ------------------------------------------------------------------------------

def test_gain_and_offset_leave_no_inl():
    source = ramp()
    result = ramp_inl(source, 3e-3 + 0.998 * source)

    assert abs(result.inl_lsb) < 1e-9
    assert result.gain == pytest.approx(0.998, rel=1e-9)


@pytest.mark.parametrize("size", [0.75, -0.75])
def test_planted_bow_and_its_sign(size):
    # parabola through the end codes, largest at mid-range
    source = ramp()
    first, last = code_levels()[0], code_levels()[-1]
    bow = size * LSB * 4 * (source - first) * (last - source) / (last - first) ** 2
    result = ramp_inl(source, 1e-3 + 0.999 * source + bow)

    assert result.inl_lsb == pytest.approx(size / 0.999, abs=0.005)
    assert result.level == pytest.approx(1.0, abs=LSB)


@pytest.mark.parametrize("sizes, code", [
    ((0.3, -0.5), 800),
    ((-0.5, 0.3), 200),
    ((0.5, -0.3), 200),
    ((-0.3, 0.5), 800),
])
def test_largest_deviation_in_both_orders(sizes, code):
    source = ramp()
    output = source + bump(source, sizes[0], 200) + bump(source, sizes[1], 800)
    result = ramp_inl(source, output)

    assert result.inl_lsb == pytest.approx(max(sizes, key=abs), abs=0.005)
    assert result.level == pytest.approx(code_levels()[code], abs=0.5 * LSB)


def test_deviation_in_other_units():
    levels = np.array([0.0, 0.5, 1.0])
    result = end_point_inl(levels, np.array([0.0, 0.5 + 2e-3, 1.0]), 1e-3)

    assert result.inl_lsb == pytest.approx(2.0)
    assert result.level == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

def test_ramp_short_of_the_range_fails():
    source = ramp(high=1.5)
    with pytest.raises(LinearityError, match=r"runs from 0.3500 V to 1.5000 V, the codes need 0.4006 V to 1.5994 V"):
        ramp_inl(source, source)


def test_ramp_starting_inside_the_range_fails():
    source = ramp(low=0.45)
    with pytest.raises(LinearityError, match="runs from 0.4500 V"):
        ramp_inl(source, source)


def test_falling_source_fails():
    source = ramp()
    source[5000] = source[4998]
    with pytest.raises(LinearityError, match="does not rise from sample 4999 to sample 5000"):
        ramp_inl(source, source)


def test_unequal_columns_fail():
    source = ramp()
    with pytest.raises(LinearityError, match="20001 points and the output 20000"):
        transfer(source, source[:-1], code_levels())


def test_value_not_a_number_fails():
    source = ramp()
    output = source.copy()
    output[300] = np.inf
    with pytest.raises(LinearityError, match="not a finite number"):
        ramp_inl(source, output)


def test_empty_record_fails():
    with pytest.raises(LinearityError, match="holds 0 points"):
        ramp_inl(np.array([]), np.array([]))
