# ------------------------------------------------------------------------------
# test_spectrum.py : source period, coherent-window THD, long records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lazslew.spectrum import (SpectrumError, coherent_figures, coherent_samples, coherent_spectrum, difference_dbc,
                              find_period, harmonic_bins, harmonic_levels, last_cycles, periodic_residual, thd_dbc)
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


# ------------------------------------------------------------------------------
# Coherent records
# ------------------------------------------------------------------------------

POINTS = 16384
CYCLES = 821


def coherent_sine(spurs=(), amplitude=0.5, offset=1.0, points=POINTS, cycles=CYCLES):
    """Sine with spurs given as (order, dBc, phase), order being a multiple of the carrier."""
    phase = 2 * np.pi * cycles * np.arange(points) / points
    signal = offset + amplitude * np.sin(phase)
    for order, level, shift in spurs:
        signal = signal + amplitude * 10 ** (level / 20) * np.sin(order * phase + shift)
    return signal


def test_carrier_power_is_half_the_amplitude_squared():
    power = coherent_spectrum(coherent_sine(amplitude=0.5), CYCLES)
    assert power[CYCLES] == pytest.approx(0.125, rel=1e-9)
    assert power[0] == pytest.approx(1.0, rel=1e-9)


def test_planted_third_harmonic_at_minus_80():
    figures = coherent_figures(coherent_sine([(3, -80.0, 0.3)]), CYCLES)

    assert figures.thd_dbc == pytest.approx(-80.0, abs=1.0)
    assert figures.sfdr_dbc == pytest.approx(80.0, abs=1.0)
    assert figures.spur_bin == 3 * CYCLES
    assert figures.harmonics[3] == pytest.approx(-80.0, abs=0.01)
    assert figures.harmonics[2] < -200


def test_thd_sums_the_harmonics_and_sfdr_takes_the_larger():
    # -80 and -86 dBc add to -79.03 dBc
    figures = coherent_figures(coherent_sine([(2, -86.0, 0.0), (3, -80.0, 1.0)]), CYCLES)
    assert figures.thd_dbc == pytest.approx(10 * np.log10(1e-8 + 10 ** -8.6), abs=0.01)
    assert figures.sfdr_dbc == pytest.approx(80.0, abs=0.01)
    assert figures.spur_bin == 3 * CYCLES


@pytest.mark.parametrize("spurs, order, sfdr", [
    ([(2, -83.0, 0.0), (5, -91.0, 0.0)], 2, 83.0),
    ([(2, -91.0, 0.0), (5, -83.0, 0.0)], 5, 83.0),
])
def test_largest_spur_in_both_orders(spurs, order, sfdr):
    figures = coherent_figures(coherent_sine(spurs), CYCLES)
    assert figures.sfdr_dbc == pytest.approx(sfdr, abs=0.01)
    assert figures.spur_bin == order * CYCLES


def test_spur_off_the_harmonics_counts_for_sfdr_but_not_thd():
    signal = coherent_sine([(3, -95.0, 0.0)]) + 0.5 * 10 ** (-85 / 20) * np.sin(
        2 * np.pi * 1000 * np.arange(POINTS) / POINTS)
    figures = coherent_figures(signal, CYCLES)

    assert figures.thd_dbc == pytest.approx(-95.0, abs=0.01)
    assert figures.sfdr_dbc == pytest.approx(85.0, abs=0.01)
    assert figures.spur_bin == 1000


def test_harmonics_above_nyquist_fold_back():
    bins = harmonic_bins(3000, POINTS, 9)

    # 3 x 3000 = 9000 folds to 16384 - 9000 = 7384
    assert bins[3] == 7384
    assert bins[2] == 6000
    assert all(0 < index <= POINTS // 2 for index in bins.values())


def test_sndr_of_known_added_noise(generator):
    rng = np.random.default_rng(generator.SEED)
    sigma = 1e-3
    figures = coherent_figures(coherent_sine() + rng.normal(0.0, sigma, POINTS), CYCLES)

    # 0.125 V^2 over 1e-6 V^2 is 50.97 dB, the mean and carrier bins take 2 of 8192 bins of noise
    assert figures.sndr_db == pytest.approx(10 * np.log10(0.125 / sigma ** 2), abs=0.1)


def test_sndr_adds_the_given_noise_power():
    clean = coherent_sine([(3, -80.0, 0.0)])
    figures = coherent_figures(clean, CYCLES, noise_power=1e-6)
    alone = coherent_figures(clean, CYCLES)

    assert alone.sndr_db == pytest.approx(80.0, abs=0.01)
    assert figures.sndr_db == pytest.approx(10 * np.log10(0.125 / (1e-6 + 0.125e-8)), abs=0.01)
    assert figures.thd_dbc == pytest.approx(alone.thd_dbc, abs=1e-9)


@pytest.mark.parametrize("noise_power", [-1e-9, float("nan"), float("inf")])
def test_bad_noise_power_fails(noise_power):
    with pytest.raises(SpectrumError, match="must be finite and not negative"):
        coherent_figures(coherent_sine(), CYCLES, noise_power=noise_power)


def test_cycles_sharing_a_factor_with_the_points_fail():
    with pytest.raises(SpectrumError, match="share the factor 4"):
        coherent_spectrum(coherent_sine(cycles=820), 820)


def test_carrier_in_another_bin_fails():
    with pytest.raises(SpectrumError, match="largest tone is in bin 821, not in the carrier bin 823"):
        coherent_spectrum(coherent_sine(), 823)


def test_carrier_beyond_nyquist_fails():
    with pytest.raises(SpectrumError, match="do not fit below Nyquist"):
        coherent_spectrum(coherent_sine(), 8193)


def test_samples_not_numbers_fail():
    signal = coherent_sine()
    signal[77] = np.nan
    with pytest.raises(SpectrumError, match="sample 77 is not a finite number"):
        coherent_spectrum(signal, CYCLES)


def test_too_few_samples_fail():
    with pytest.raises(SpectrumError, match="4 samples are too few"):
        coherent_spectrum(np.ones(4), 1)


def test_samples_from_a_jittered_record(generator):
    rng = np.random.default_rng(generator.SEED)
    time = generator.jittered_grid(1.2e-3, 20e-9, rng)
    frequency = 53 / 1024 * 1e6
    signal = 1.0 + 0.5 * np.sin(2 * np.pi * frequency * time)
    samples = coherent_samples(time, signal, 100e-6, 1e6, 1024)

    expected = 1.0 + 0.5 * np.sin(2 * np.pi * frequency * (100e-6 + np.arange(1024) * 1e-6))
    assert np.max(np.abs(samples - expected)) < 1e-9
    assert coherent_figures(samples, 53).sfdr_dbc > 150


def test_record_short_of_the_window_fails():
    time = np.linspace(0, 1.0e-3, 5001)
    with pytest.raises(SpectrumError, match=r"runs from 0.000 us to 1000.000 us, the window of 1024 samples "
                                            r"needs 100.000 us to 1123.000 us"):
        coherent_samples(time, np.sin(time * 1e5), 100e-6, 1e6, 1024)


def test_difference_of_two_records():
    first = coherent_sine()
    second = first + 1e-5 * np.cos(2 * np.pi * 77 * np.arange(POINTS) / POINTS)

    # 1e-5 amplitude, 5e-11 V^2 against 0.125 V^2
    assert difference_dbc(first, second, 0.125) == pytest.approx(10 * np.log10(5e-11 / 0.125), abs=0.01)
    with pytest.raises(SpectrumError, match="records of 16384 and 100 samples"):
        difference_dbc(first, second[:100], 0.125)


def test_periodic_residual_of_a_decaying_start():
    time = np.linspace(0, 200e-6, 200001)
    period = 20e-6
    decay = 1e-3 * np.exp(-time / 10e-6)
    signal = np.sin(2 * np.pi * time / period) + decay

    # the largest change over one period is at its start: 1e-3 exp(-t / 10 us) (1 - exp(-2))
    start = 30e-6
    assert periodic_residual(time, signal, start, period) == pytest.approx(
        1e-3 * np.exp(-3) * (1 - np.exp(-2)), rel=1e-3)
    assert periodic_residual(time, np.sin(2 * np.pi * time / period), start, period) < 1e-9
    with pytest.raises(SpectrumError, match="holds no two periods"):
        periodic_residual(time, signal, 170e-6, period)
