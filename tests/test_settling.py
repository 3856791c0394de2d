# ------------------------------------------------------------------------------
# test_settling.py : edges, windows and settling time
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import settled_after
from lazslew.settling import (SettlingError, edge_windows, final_value, find_edges, minimum_windows,
                              settle_windows, settling_time, step_charges, worst_settling)
from lazslew.waveform import read_waveform

BAND = 0.18e-3


def measure(path, given=None):
    waveform = read_waveform(path, ["v(src)", "v(hold)"])
    time = waveform["time"]
    windows = edge_windows(find_edges(time, waveform["v(src)"]), time[-1])
    return settle_windows(time, waveform["v(hold)"], windows, BAND, minimum_windows(windows, given))


# ------------------------------------------------------------------------------
# Known time constant
# ------------------------------------------------------------------------------

def test_step_with_known_time_constant(generator, case):
    results = measure(case("step_tau20.txt"), given=900e-9)
    expected = settled_after(generator.STEP_TAU, 1.2, BAND)

    assert len(results) == 1
    assert results[0].time == pytest.approx(expected, rel=0.02)
    assert results[0].final == pytest.approx(1.6, abs=1e-6)


def test_step_edge_time_and_direction(generator, case):
    edge = measure(case("step_tau20.txt"), given=900e-9)[0].window.edge

    assert edge.rising and edge.direction == "rising"
    assert edge.time == pytest.approx(generator.STEP_EDGE + generator.RAMP / 2, abs=10e-12)
    assert generator.STEP_EDGE <= edge.departure <= generator.STEP_EDGE + 0.01 * generator.RAMP


def test_single_edge_needs_a_given_minimum(case):
    with pytest.raises(SettlingError, match="minimum window must be given"):
        measure(case("step_tau20.txt"))


# ------------------------------------------------------------------------------
# Worst of unequal edges
# ------------------------------------------------------------------------------

def test_rise_slower_picks_the_rising_edge(generator, case):
    waveform = read_waveform(case("rise_slow.txt"))
    time = waveform["time"]
    windows = edge_windows(find_edges(time, waveform["v(src)"]), time[-1])
    worst = worst_settling(time, waveform["v(hold)"], windows, BAND, minimum_windows(windows))

    assert worst.window.edge.direction == "rising"
    assert worst.window.edge.time == pytest.approx(20.5e-9, abs=10e-12)
    assert worst.time == pytest.approx(settled_after(generator.RISE_SLOW_TAUS[0], 1.2, BAND), rel=0.02)


def test_fall_slower_picks_the_last_falling_edge(generator, case):
    results = measure(case("fall_slow.txt"))
    worst = max(results, key=lambda result: result.time)

    assert [result.window.edge.direction for result in results] == ["rising", "falling"] * 2
    assert worst.window.edge.direction == "falling"
    assert worst.window.edge.time == pytest.approx(3020.5e-9, abs=10e-12)
    for result, tau in zip(results, generator.FALL_SLOW_TAUS):
        assert result.time == pytest.approx(settled_after(tau, 1.2, BAND), rel=0.02)


def test_windows_end_where_the_next_edge_departs(case):
    waveform = read_waveform(case("rise_slow.txt"))
    windows = edge_windows(find_edges(waveform["time"], waveform["v(src)"]), waveform["time"][-1])

    assert 1020e-9 <= windows[0].end <= 1020.01e-9
    assert windows[1].end == pytest.approx(2020e-9, abs=1e-15)
    assert windows[0].length == pytest.approx(windows[1].length, rel=1e-4)


# ------------------------------------------------------------------------------
# Records that cannot give a figure
# ------------------------------------------------------------------------------

def test_record_cut_short_fails(case):
    with pytest.raises(SettlingError) as error:
        measure(case("settle_cut.txt"))
    message = str(error.value)

    assert "record cut short" in message
    assert "falling edge at 1020.5 ns" in message
    assert "179.5 ns" in message and "989.5 ns needed" in message


def test_given_minimum_longer_than_the_record_fails(case):
    with pytest.raises(SettlingError, match="window of 999.5 ns, at least 1200.0 ns needed"):
        measure(case("step_tau20.txt"), given=1200e-9)


def test_unsettled_signal_fails():
    time = np.linspace(0, 100e-9, 101)
    signal = np.where(time < 95e-9, 1.0, 1.01)

    with pytest.raises(SettlingError, match="still outside the 0.18 mV band"):
        settling_time(time, signal, 0.0, 100e-9, BAND, span=20e-9)


def test_flat_stimulus_has_no_edges():
    with pytest.raises(SettlingError, match="flat at 0.4 V"):
        find_edges(np.linspace(0, 1e-6, 11), np.full(11, 0.4))


# ------------------------------------------------------------------------------
# Final value
# ------------------------------------------------------------------------------

def test_final_value_is_a_time_average():
    time = np.array([0.0, 1e-9, 2e-9, 10e-9])
    signal = np.array([0.0, 1e-3, 2e-3, 10e-3])

    assert final_value(time, signal, 0.0, 10e-9) == pytest.approx(5e-3, rel=1e-12)
    assert final_value(time, signal, 4e-9, 10e-9) == pytest.approx(7e-3, rel=1e-12)


# ------------------------------------------------------------------------------
# Supply charge per step
# ------------------------------------------------------------------------------

def charge_record(first_pc, second_pc, rest=70e-6):
    """A rest level with one square pulse of supply current after each of two edges."""
    time = np.arange(0, 3e-6, 0.1e-9)
    source = np.where((time >= 1e-6) & (time < 2e-6), 1.6, 0.4)
    supply = np.full_like(time, rest)
    for start, charge in ((1.01e-6, first_pc), (2.01e-6, second_pc)):
        supply[(time >= start) & (time < start + 50e-9)] += charge * 1e-12 / 50e-9
    return time, source, supply


@pytest.mark.parametrize("first, second", [(30.0, 12.0), (12.0, 30.0)])
def test_step_charges_in_both_orders(first, second):
    time, source, supply = charge_record(first, second)
    windows = edge_windows(find_edges(time, source), time[-1])
    at_rest, charges = step_charges(time, supply, windows)

    assert at_rest == pytest.approx(70e-6, rel=1e-6)
    assert [charge * 1e12 for charge in charges] == pytest.approx([first, second], rel=0.01)


def test_step_charges_need_a_rest_before_the_first_edge():
    time, source, supply = charge_record(30.0, 12.0)
    late = time >= 0.95e-6
    windows = edge_windows(find_edges(time[late], source[late]), time[-1])
    with pytest.raises(SettlingError, match="at rest before the first edge"):
        step_charges(time[late], supply[late], windows)
