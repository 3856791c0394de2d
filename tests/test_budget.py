# ------------------------------------------------------------------------------
# test_budget.py : error budget arithmetic
# ------------------------------------------------------------------------------

import math

import pytest

from lazslew import budget


def test_half_lsb_and_split():
    assert budget.half_lsb(10, 1.2) == pytest.approx(0.5859375e-3, rel=1e-9)
    assert budget.split_total([0.18e-3, 0.16e-3, 0.24e-3], 0.5859375e-3) == pytest.approx(0.58e-3)


def test_split_over_half_lsb_fails():
    with pytest.raises(ValueError):
        budget.split_total([0.2e-3, 0.2e-3, 0.2e-3], 0.5859375e-3)


def test_time_constants():
    count = budget.time_constant_count(1.2, 0.18e-3)
    assert count == pytest.approx(8.805, rel=1e-3)

    # slewing and switch delay both come off the settling time
    assert budget.time_constant_max(500e-9, 150e-9, 0, count) == pytest.approx(39.75e-9, rel=1e-3)
    assert budget.time_constant_max(500e-9, 150e-9, 10e-9, count) == pytest.approx(38.61e-9, rel=1e-3)

    with pytest.raises(ValueError):
        budget.time_constant_max(500e-9, 500e-9, 1.2e-9, count)


def test_unity_gain_for_loop_gain():
    assert budget.unity_gain_for(200, 50e3, 1e9) == pytest.approx(10e6, rel=1e-6)

    # finite DC gain costs loop gain, so f_u must rise
    assert budget.unity_gain_for(200, 50e3, 1000) == pytest.approx(10.206e6, rel=1e-3)

    with pytest.raises(ValueError):
        budget.unity_gain_for(200, 50e3, 150)


def test_dc_gain_from_variation():
    assert budget.dc_gain_min(3.2e-4, 0.5) == pytest.approx(3125)
    assert budget.dc_gain_min(3.2e-4, 0.8) == pytest.approx(781.25)


def test_open_to_closed_ratio():
    assert budget.open_to_closed_ratio(4e-12, 3e-12, 0.2e-12) == pytest.approx(2.25)
    assert budget.open_to_closed_ratio(4e-12, 1e-12, 0.2e-12) == pytest.approx(4.333, rel=1e-3)


def test_noise():
    assert budget.ktc_noise(4e-12, 300.0) == pytest.approx(32.18e-6, rel=1e-3)
    assert budget.noise_bandwidth(10e6) == pytest.approx(15.708e6, rel=1e-4)

    # 60 uVrms in 25 MHz, no kT/C
    assert budget.noise_density_max(60e-6, 0, 25e6 / (math.pi / 2)) == pytest.approx(12e-9, rel=1e-3)

    unity_gain = budget.unity_gain_max(80e-6, 32e-6, 13e-9)
    assert budget.noise_density_max(80e-6, 32e-6, unity_gain) == pytest.approx(13e-9, rel=1e-9)

    with pytest.raises(ValueError):
        budget.noise_density_max(30e-6, 32e-6, 10e6)


def test_peak_current():
    assert budget.peak_current(4.4e-12, 1.2, 5.28e-9) == pytest.approx(1e-3, rel=1e-6)


def test_quiescent_current():
    branches = budget.quiescent_currents()
    assert branches["FVF folds"] == pytest.approx(10e-6)
    assert branches["Input pair"] == pytest.approx(25e-6)
    assert sum(branches.values()) == pytest.approx(69.65e-6)


def test_low_power_scales_the_core_alone():
    normal, low_power = budget.quiescent_currents(), budget.quiescent_currents(0.6)
    assert low_power["Bias distribution"] == normal["Bias distribution"]
    assert low_power["Input pair"] == pytest.approx(0.6 * normal["Input pair"])

    # moderate inversion: halving the current leaves about 0.36 of gm1 gm9 R
    assert budget.loop_scale(0.5) == pytest.approx(0.36, rel=1e-9)
    figures = budget.mode_figures(budget.LOW_POWER_SHARE)
    assert figures["crossover"] < budget.CROSSOVER_SS_HOT
    assert figures["loop_gain_db"] < budget.LOOP_GAIN_50K_DB


def test_targets_hold_together():
    values = budget.targets()
    assert values["supply_current"] <= values["supply_limit"]
    assert values["unity_gain_min_tt"] < values["unity_gain_max_tt"]
    assert values["unity_gain_open_max_ff_cold"] == pytest.approx(
        values["unity_gain_max_tt"] * values["open_to_closed_ratio"] * budget.FAST_SPREAD)
    assert values["time_constant_max_tt"] < values["time_constant_max_ss_hot"]


def test_table_prints_every_row():
    text = budget.table(budget.targets())
    assert "69.7" in text
    assert "nan" not in text.lower()
