# ------------------------------------------------------------------------------
# test_spectrum.py : source period and coherent-window THD
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lazslew.spectrum import SpectrumError, find_period, harmonic_levels, last_cycles, thd_dbc
from lazslew.waveform import read_waveform


def sine(case, name):
    waveform = read_waveform(case(name), ["v(src)", "v(hold)"])
    return waveform["time"], waveform["v(src)"], waveform["v(hold)"]


# ------------------------------------------------------------------------------
# Period and window
# ------------------------------------------------------------------------------

def test_period_from_source_crossings(generator, case):
    time, source, _ = sine(case, "sine_second.txt")
    assert find_period(time, source) == pytest.approx(1 / generator.SINE_FREQUENCY, rel=1e-6)


def test_last_cycles_end_at_the_last_boundary(case):
    time, source, _ = sine(case, "sine_second.txt")
    start, period = last_cycles(time, source, 2)

    # the sampled peaks set the midpoint, which moves the boundary by well under a nanosecond
    assert start == pytest.approx(20e-6, abs=1e-9)
    assert start + 2 * period == pytest.approx(60e-6, abs=1e-9)


def test_fewer_cycles_than_asked_fail(case):
    time, source, hold = sine(case, "sine_second.txt")

    with pytest.raises(SpectrumError, match="holds 3 whole cycles .* 4 asked"):
        last_cycles(time, source, 4)
    with pytest.raises(SpectrumError, match="the record holds 2.25 cycles there"):
        thd_dbc(time, hold, 50e3, 20e-6, 3)


def test_step_source_has_no_period(case):
    waveform = read_waveform(case("rise_slow.txt"))
    with pytest.raises(SpectrumError, match="upward 1 times, at least 2"):
        find_period(waveform["time"], waveform["v(src)"])


# ------------------------------------------------------------------------------
# Planted harmonics
# ------------------------------------------------------------------------------

def test_planted_second_harmonic(generator, case):
    time, source, hold = sine(case, "sine_second.txt")
    start, period = last_cycles(time, source, 2)
    levels = harmonic_levels(time, hold, 1 / period, start, 2)

    assert levels[2] == pytest.approx(generator.SECOND_DBC, abs=1.0)
    assert max(level for order, level in levels.items() if order != 2) < -100
    assert thd_dbc(time, hold, 1 / period, start, 2) == pytest.approx(generator.SECOND_DBC, abs=1.0)


def test_planted_third_harmonic(generator, case):
    time, source, hold = sine(case, "sine_third.txt")
    start, period = last_cycles(time, source, 3)
    levels = harmonic_levels(time, hold, 1 / period, start, 3)

    assert levels[3] == pytest.approx(generator.THIRD_DBC, abs=1.0)
    assert levels[2] < -100
    assert thd_dbc(time, hold, 1 / period, start, 3) == pytest.approx(generator.THIRD_DBC, abs=1.0)


def test_clean_sine_at_10_ns_steps_reaches_below_100_dbc(generator):
    rng = np.random.default_rng(generator.SEED)
    time = generator.jittered_grid(45e-6, 10e-9, rng)
    signal = 1.0 + 0.5 * np.sin(2 * np.pi * 50e3 * time)

    # round as the simulator prints
    signal = np.array([float(f"{value:.8e}") for value in signal])

    assert thd_dbc(time, signal, 50e3, 2e-6, 2) < -100


def test_harmonics_beyond_nyquist_are_skipped(case):
    time, source, hold = sine(case, "sine_second.txt")
    levels = harmonic_levels(time, hold, 50e3, 20e-6, 2, points=32)

    assert sorted(levels) == [2, 3, 4, 5, 6, 7]
    assert levels[2] == pytest.approx(-70, abs=1.0)
