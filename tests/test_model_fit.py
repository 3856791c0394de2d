# ------------------------------------------------------------------------------
# test_model_fit.py : fits of the behavioural model on known curves
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lazslew import model_fit
from lazslew.model_fit import FitError, Side

SOURCE = Side(knee=0.05, power=2.1, limit=850e-6, sharpness=0.8)
SINK   = Side(knee=0.06, power=1.8, limit=420e-6, sharpness=1.6)
GM     = 330e-6


def class_ab_curve(gm=GM, source=SOURCE, sink=SINK):
    vd = np.arange(-0.6, 0.6001, 0.002)
    return vd, model_fit.output_current(vd, gm, source, sink)


# ------------------------------------------------------------------------------
# Class AB
# ------------------------------------------------------------------------------

def test_class_ab_fit_finds_gm_and_both_limits():
    source, sink, error = model_fit.fit_class_ab(*class_ab_curve(), GM)
    assert source.limit == pytest.approx(SOURCE.limit, rel=0.05)
    assert sink.limit == pytest.approx(SINK.limit, rel=0.05)
    assert error < 0.02


def test_class_ab_fit_keeps_the_sides_apart_in_both_orders():
    source, sink, _ = model_fit.fit_class_ab(*class_ab_curve(source=SINK, sink=SOURCE), GM)
    assert source.limit == pytest.approx(SINK.limit, rel=0.05)
    assert sink.limit == pytest.approx(SOURCE.limit, rel=0.05)


def test_class_ab_fit_rejects_a_swapped_sign():
    vd, current = class_ab_curve()
    with pytest.raises(FitError, match="sign is swapped"):
        model_fit.fit_class_ab(vd, -current, GM)


def test_class_ab_fit_rejects_a_short_or_garbled_sweep():
    vd, current = class_ab_curve()
    with pytest.raises(FitError, match="by less than 0.2 V"):
        model_fit.fit_class_ab(vd[vd < 0.1], current[vd < 0.1], GM)
    current = current.copy()
    current[40] = np.nan
    with pytest.raises(FitError, match="not a finite number"):
        model_fit.fit_class_ab(vd, current, GM)


def test_limit_at_another_level_and_its_coefficients():
    magnitude = np.arange(0.002, 0.6, 0.002)
    lower = Side(SOURCE.knee, SOURCE.power, 400e-6, SOURCE.sharpness)
    found = model_fit.fit_limit(magnitude, model_fit.class_ab(magnitude, GM, lower), GM, SOURCE)
    assert found == pytest.approx(400e-6, rel=0.01)

    levels = (0.45, 1.0, 1.55)
    c1, c2 = 1.5, -0.8
    limits = [SOURCE.limit * np.exp(c1 * (level - 1.0) + c2 * (level - 1.0) ** 2) for level in levels]
    assert model_fit.level_coefficients(levels, limits) == pytest.approx((c1, c2), rel=1e-6)
    assert model_fit.level_coefficients(levels, limits[::-1]) == pytest.approx((-c1, c2), rel=1e-6)


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def test_poles_found_in_either_order():
    frequency = np.logspace(3, 9, 121)
    measured = model_fit.two_poles(frequency, GM, 35e6, 400e6)
    gm, fp2, fp3 = model_fit.fit_poles(frequency, measured)
    assert (gm, fp2, fp3) == pytest.approx((GM, 35e6, 400e6), rel=0.01)

    measured = model_fit.two_poles(frequency, GM, 400e6, 35e6)
    assert model_fit.fit_poles(frequency, measured)[1:] == pytest.approx((35e6, 400e6), rel=0.01)


def test_poles_reject_an_inverted_transconductance():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(FitError, match="sign is swapped"):
        model_fit.fit_poles(frequency, -model_fit.two_poles(frequency, GM, 35e6, 400e6))


def test_output_resistance_and_capacitance():
    frequency = np.logspace(3, 9, 121)
    admittance = 1 / 9e6 + 2j * np.pi * frequency * 3.9e-12
    assert model_fit.fit_output(frequency, admittance) == pytest.approx((9e6, 3.9e-12), rel=1e-6)
    with pytest.raises(FitError, match="no positive conductance"):
        model_fit.fit_output(frequency, admittance - 2 / 9e6)


# ------------------------------------------------------------------------------
# Offset, noise, supply
# ------------------------------------------------------------------------------

def test_offset_cubic_with_the_gain_error_taken_out():
    level = np.arange(0.3, 1.7001, 0.01)
    x = level - 1.0
    cubic = (0.25e-3, -20e-6, 40e-6, -90e-6)
    error = cubic[0] + cubic[1] * x + cubic[2] * x ** 2 + cubic[3] * x ** 3 - x / 3000
    assert model_fit.fit_offset(level, error, 3000) == pytest.approx(cubic, rel=1e-4, abs=1e-12)


def test_offset_sweep_must_hold_mid_range():
    level = np.arange(1.1, 1.7, 0.01)
    with pytest.raises(FitError, match="does not hold"):
        model_fit.fit_offset(level, np.zeros_like(level), 3000)


def test_noise_white_floor_and_flicker_corner():
    frequency = np.logspace(3, 8, 251)
    density = np.sqrt((17e-9) ** 2 * (1 + 120e3 / frequency))
    white, corner = model_fit.fit_noise(frequency, density)
    assert white == pytest.approx(17e-9, rel=1e-3)
    assert corner == pytest.approx(120e3, rel=1e-3)


def test_supply_per_sourced_and_sunk_ampere():
    current = np.linspace(-800e-6, 800e-6, 161)
    supply = 70e-6 + np.maximum(current, 0) * 2.9 + np.maximum(-current, 0) * 0.45
    assert model_fit.fit_supply(current, supply, 70e-6) == pytest.approx((1.9, 0.45), rel=1e-6)


# ------------------------------------------------------------------------------
# Drive
# ------------------------------------------------------------------------------

def drive_steps():
    time = np.arange(0, 400e-9, 0.1e-9)
    vd = np.where((time > 20e-9) & (time < 150e-9), 0.6, np.where(time > 250e-9, -0.6, 0.0))
    return time, vd


@pytest.mark.parametrize("ksr_src", [0.2, 0.0])
def test_drive_fit_recovers_slew_and_fall_back(ksr_src):
    time, vd = drive_steps()
    _, current, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 1.2e-9, ksr_src)
    *found, rms = model_fit.fit_drive(time, vd, np.interp(time, time[:current.size], current),
                                      GM, SOURCE, SINK, 40e6, 100e6)
    assert found[:2] == pytest.approx((9e6, 7e6), rel=0.05)
    assert found[2] == pytest.approx(1.2e-9, rel=0.2)
    assert found[3] == pytest.approx(ksr_src, rel=0.2, abs=0.01)
    assert rms < 5e-6


def test_slew_limit_rises_with_the_boost_when_sourcing():
    time, vd = drive_steps()
    rise = (time > 20e-9) & (time < 60e-9)
    _, plain, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 1.2e-9)
    _, quick, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 1.2e-9, 0.3)
    assert np.sum(quick[rise[:quick.size]]) > 1.3 * np.sum(plain[rise[:plain.size]])
    sink = time[:quick.size] > 250e-9
    assert np.allclose(quick[sink], plain[sink], atol=1e-6)


COEFFICIENTS = ((0.05, -0.1), (0.9, -0.9), (1.7, -1.2))


def fall_back_ramps(tau_off):
    """inm stepped 0.6 V inwards from each end and brought back at the ramp rate, inp held."""
    time = np.arange(0, 200e-9, 0.1e-9)
    records = []
    for end in (0.45, 1.55):
        inwards = end + (0.6 if end < 1.0 else -0.6)
        inm = np.interp(time, [0, 20e-9, 22e-9, 120e-9, 130e-9, 200e-9], [end, end, inwards, inwards, end, end])
        vd, level = end - inm, inm - 1.0
        _, current, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, tau_off, 0.1,
                                                 level, COEFFICIENTS)
        records.append((time, vd, level, np.interp(time, time[:current.size], current)))
    return records


@pytest.mark.parametrize("tau_off", [0.6e-9, 2.5e-9])
def test_fall_back_fit_recovers_tau_off_at_the_ends(tau_off):
    found, rms = model_fit.fit_fall_back(fall_back_ramps(tau_off), GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 0.1,
                                         COEFFICIENTS)
    assert found == pytest.approx(tau_off, rel=0.05)
    assert rms < 2e-6


def test_fall_back_fit_rejects_a_swapped_sign():
    records = [(time, vd, level, -current) for time, vd, level, current in fall_back_ramps(1e-9)]
    with pytest.raises(FitError, match="sign is swapped"):
        model_fit.fit_fall_back(records, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 0.1, COEFFICIENTS)


def test_drive_limits_follow_the_level():
    time, vd = drive_steps()
    _, mid, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 1.2e-9)
    _, high, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 1.2e-9, 0.0,
                                          np.full_like(time, 0.55), COEFFICIENTS)
    held = (time[:mid.size] > 120e-9) & (time[:mid.size] < 150e-9)
    assert np.max(high[held]) / np.max(mid[held]) == pytest.approx(np.exp(0.55 * (0.9 - 0.9 * 0.55)), rel=0.02)


def test_drive_fit_rejects_a_swapped_sign_or_a_garbled_record():
    time, vd = drive_steps()
    _, current, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 100e6, 9e6, 7e6, 1.2e-9)
    current = np.interp(time, time[:current.size], current)
    with pytest.raises(FitError, match="sign is swapped"):
        model_fit.fit_drive(time, vd, -current, GM, SOURCE, SINK, 40e6, 100e6)
    current[300] = np.inf
    with pytest.raises(FitError, match="not a finite number"):
        model_fit.fit_drive(time, vd, current, GM, SOURCE, SINK, 40e6, 100e6)


def test_drive_response_is_the_small_signal_pole_for_small_steps():
    time = np.arange(0, 200e-9, 0.1e-9)
    vd = np.where(time > 10e-9, 1e-3, 0.0)
    _, current, _ = model_fit.drive_response(time, vd, GM, SOURCE, SINK, 40e6, 4e9, 1e6, 1e6, 1e-9)
    tau = 1 / (2 * np.pi * 40e6)
    index = int(round((10e-9 + tau) / 0.1e-9))
    assert current[index] / current[-1] == pytest.approx(1 - np.exp(-1), abs=0.03)


# ------------------------------------------------------------------------------
# Input charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cin, cgs", [(50e-15, 20e-15), (10e-15, 60e-15)])
def test_input_capacitances_from_the_source_current(cin, cgs):
    time = np.arange(0, 400e-9, 0.1e-9)
    v_in = 1.0 + 0.6 * np.tanh((time - 100e-9) / 3e-9) * np.exp(-((time - 100e-9) / 150e-9) ** 2)
    drive = 0.3 * np.exp(-((time - 130e-9) / 20e-9) ** 2)
    source_node = model_fit.smooth_min(v_in, 1.0) + np.sqrt(drive ** 2 + 1e-6)
    current = cin * np.gradient(v_in, time) + cgs * np.gradient(v_in - source_node, time)
    found = model_fit.fit_input(time, v_in, v_in + 10e3 * current, 1.0, drive)
    assert found == pytest.approx((cin, cgs), rel=0.02)
