# ------------------------------------------------------------------------------
# test_post.py : post scripts of the waveform benches
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import PostRun, figures, settled_after
from lazslew import post

ROOT = Path(__file__).resolve().parents[1]


def only_figures(run, names):
    assert run.code == 0, run.stderr
    assert run.stderr == ""
    found = figures(run.stdout)
    assert sorted(found) == sorted(names)
    return found


def one_line_error(run):
    assert run.code != 0
    assert " = " not in run.stdout
    assert run.stderr.count("\n") == 1
    return run.stderr


# ------------------------------------------------------------------------------
# settle
# ------------------------------------------------------------------------------

def test_settle_rise_slower(generator, run_post):
    found = only_figures(run_post("settle", "rise_slow.txt"), ["time_ns"])
    expected = settled_after(generator.RISE_SLOW_TAUS[0], 1.2, generator.SETTLE_BAND) * 1e9
    assert found["time_ns"] == pytest.approx(expected, rel=0.02)


def test_settle_fall_slower(generator, run_post):
    run = run_post("settle", "fall_slow.txt")
    found = only_figures(run, ["time_ns"])
    expected = settled_after(max(generator.FALL_SLOW_TAUS), 1.2, generator.SETTLE_BAND) * 1e9

    assert found["time_ns"] == pytest.approx(expected, rel=0.02)
    assert "falling edge at 3020.5 ns" in run.stdout


@pytest.mark.parametrize("order", [("rise_slow.txt", "fall_slow.txt"), ("fall_slow.txt", "rise_slow.txt")])
def test_settle_worst_of_records(generator, case, tmp_path, monkeypatch, capsys, order):
    for name in order:
        shutil.copy(case(name), tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["settle", "--records", *order])
    stdout, stderr = capsys.readouterr()

    found = only_figures(PostRun(code, stdout, stderr), ["time_ns"])
    slowest = max(generator.RISE_SLOW_TAUS + generator.FALL_SLOW_TAUS)
    assert found["time_ns"] == pytest.approx(settled_after(slowest, 1.2, generator.SETTLE_BAND) * 1e9, rel=0.02)
    assert "in fall_slow.txt" in stdout


def test_settle_charge_needs_the_supply_column(run_post):
    message = one_line_error(run_post("settle", "rise_slow.txt", "--charge"))
    assert "no column i(vdd)" in message


def test_settle_single_step_with_given_window(generator, run_post):
    found = only_figures(run_post("settle", "step_tau20.txt", "--min-window-ns", "900"), ["time_ns"])
    expected = settled_after(generator.STEP_TAU, 1.2, generator.SETTLE_BAND) * 1e9
    assert found["time_ns"] == pytest.approx(expected, rel=0.02)


def test_settle_single_step_without_window_fails(run_post):
    message = one_line_error(run_post("settle", "step_tau20.txt"))
    assert "minimum window must be given" in message


def test_settle_cut_short_fails(run_post):
    message = one_line_error(run_post("settle", "settle_cut.txt"))
    assert "record cut short" in message and "179.5 ns" in message


@pytest.mark.parametrize("name, words", [
    ("cut_mid_row.txt",    "truncated"),
    ("cut_mid_number.txt", "truncated"),
    ("time_backwards.txt", "time does not increase"),
    ("no_time.txt",        "garbled"),
    ("not_number.txt",     "garbled"),
    ("no_rows.txt",        "garbled"),
])
def test_settle_broken_file_fails(run_post, name, words):
    message = one_line_error(run_post("settle", name))
    assert message.startswith("lazslew.post settle: ") and words in message and "settle.txt" in message


def test_settle_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["settle"])
    stdout, stderr = capsys.readouterr()

    assert code != 0 and stdout == ""
    assert stderr.count("\n") == 1 and "no such waveform file" in stderr


def test_settle_reads_the_current_folder_without_signoff_dir(generator, case, tmp_path, monkeypatch, capsys):
    shutil.copy(case("rise_slow.txt"), tmp_path / "settle.txt")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)

    assert post.main(["settle"]) == 0
    assert "time_ns = " in capsys.readouterr().out


# ------------------------------------------------------------------------------
# acquire
# ------------------------------------------------------------------------------

def test_acquire_sar_sequence(generator, run_post):
    found = only_figures(run_post("acquire", "sar.txt"), ["open_time_ns", "time_ns"])

    band = generator.ACQUIRE_BAND
    levels = generator.alternating(len(generator.SAR_OPEN_TAUS))
    open_expected = max(settled_after(tau, 1.2, band) for tau in generator.SAR_OPEN_TAUS)
    closed_expected = max(settled_after(tau, levels[index] + generator.HOLD_KICK - levels[index + 1], band)
                          for index, tau in enumerate(generator.SAR_CLOSE_TAUS))

    assert found["open_time_ns"] == pytest.approx(open_expected * 1e9, rel=0.02)
    assert found["time_ns"] == pytest.approx(closed_expected * 1e9, rel=0.02)


def test_acquire_reports_the_worst_cycles(run_post):
    run = run_post("acquire", "sar.txt")
    assert "after the falling step at 1720.5 ns" in run.stdout
    assert "after the rising step, closing edge at 620.5 ns" in run.stdout


def test_acquire_cut_short_fails(run_post):
    message = one_line_error(run_post("acquire", "sar_cut.txt"))
    assert "closed switch" in message and "record cut short" in message and "300.0 ns" in message


def test_acquire_missing_column_fails(run_post):
    message = one_line_error(run_post("acquire", "rise_slow.txt"))
    assert "no column v(ctl), v(out)" in message


# ------------------------------------------------------------------------------
# thd
# ------------------------------------------------------------------------------

def test_thd_second_harmonic(generator, run_post):
    found = only_figures(run_post("thd", "sine_second.txt"), ["thd_dbc"])
    assert found["thd_dbc"] == pytest.approx(generator.SECOND_DBC, abs=1.0)


def test_thd_third_harmonic_over_three_cycles(generator, run_post):
    found = only_figures(run_post("thd", "sine_third.txt", "--cycles", "3"), ["thd_dbc"])
    assert found["thd_dbc"] == pytest.approx(generator.THIRD_DBC, abs=1.0)


def test_thd_too_few_cycles_fails(run_post):
    message = one_line_error(run_post("thd", "sine_second.txt", "--cycles", "4"))
    assert "holds 3 whole cycles" in message and "4 asked" in message


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_from_project_root(case, tmp_path):
    shutil.copy(case("sine_second.txt"), tmp_path / "thd.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "-m", "lazslew.post", "thd"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)

    assert run.returncode == 0, run.stderr
    value = figures(run.stdout)["thd_dbc"]
    assert math.isfinite(value) and value == pytest.approx(-70, abs=1.0)


def test_unknown_bench_fails(capsys):
    assert post.main(["slew"]) != 0
    stderr = capsys.readouterr().err
    assert stderr.count("\n") == 1 and "invalid choice: 'slew'" in stderr


# ------------------------------------------------------------------------------
# slew rate and input kick
# ------------------------------------------------------------------------------

def slew_of(tau, step=1.2):
    # exponential settling passes 20 % and 80 % of the step tau * ln 4 apart
    return 0.6 * step / (tau * math.log(4)) * 1e-6


def test_settle_slew_picks_the_slower_edge(generator, run_post):
    run = run_post("settle", "rise_slow.txt", "--slew")
    found = only_figures(run, ["time_ns", "slew_vus"])
    assert found["slew_vus"] == pytest.approx(slew_of(generator.RISE_SLOW_TAUS[0]), rel=0.01)
    assert "slowest 20 to 80 % slew in settle.txt is the rising edge at 20.5 ns" in run.stdout


def test_settle_slew_over_records(generator, case, tmp_path, monkeypatch, capsys):
    for name in ("rise_slow.txt", "fall_slow.txt"):
        shutil.copy(case(name), tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["settle", "--slew", "--records", "rise_slow.txt", "fall_slow.txt"])
    stdout, stderr = capsys.readouterr()

    found = only_figures(PostRun(code, stdout, stderr), ["time_ns", "slew_vus"])
    assert found["slew_vus"] == pytest.approx(slew_of(max(generator.FALL_SLOW_TAUS)), rel=0.01)
    assert "in fall_slow.txt is the falling edge at 3020.5 ns" in stdout


def test_settle_without_slew_prints_time_only(run_post):
    only_figures(run_post("settle", "rise_slow.txt"), ["time_ns"])


def test_acquire_input_kick(generator, run_post):
    run = run_post("acquire", "sar_kick.txt", "--kick")
    found = only_figures(run, ["open_time_ns", "time_ns", "in_kick_mv", "in_kick_pc"])

    worst = max(abs(kick) for kick in generator.INPUT_KICKS)
    assert found["in_kick_mv"] == pytest.approx(worst * 1e3, rel=0.01)

    # triangle of the worst kick, against 10 kOhm
    charge = worst * generator.INPUT_KICK_SPAN / 10e3
    assert found["in_kick_pc"] == pytest.approx(charge * 1e12, rel=0.02)
    assert "largest input kick after the falling edge at 4920.5 ns" in run.stdout


def test_acquire_kick_needs_the_input_node(run_post):
    message = one_line_error(run_post("acquire", "sar.txt", "--kick"))
    assert "v(in)" in message


def test_acquire_kick_source_never_reached_fails(run_post):
    message = one_line_error(run_post("acquire", "sar_kick_short.txt", "--kick"))
    assert "never reaches the source level" in message


# ------------------------------------------------------------------------------
# overshoot of the full-range steps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, edge", [("ring_rise.txt", "rising edge at 20.5 ns"),
                                        ("ring_fall.txt", "falling edge at 1020.5 ns")])
def test_settle_overshoot_picks_the_larger_edge(generator, run_post, name, edge):
    run = run_post("settle", name, "--overshoot")
    found = only_figures(run, ["time_ns", "overshoot_pct"])
    rings = generator.RISE_RINGS if name == "ring_rise.txt" else generator.FALL_RINGS
    assert found["overshoot_pct"] == pytest.approx(max(rings) * 100, rel=0.01)
    assert f"largest overshoot in settle.txt is on the {edge}" in run.stdout


@pytest.mark.parametrize("order", [("ring_rise.txt", "ring_fall.txt"), ("ring_fall.txt", "ring_rise.txt")])
def test_settle_overshoot_over_records(generator, case, tmp_path, monkeypatch, capsys, order):
    for name in order:
        shutil.copy(case(name), tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["settle", "--overshoot", "--records", *order])
    stdout, stderr = capsys.readouterr()

    found = only_figures(PostRun(code, stdout, stderr), ["time_ns", "overshoot_pct"])
    assert found["overshoot_pct"] == pytest.approx(max(generator.RISE_RINGS + generator.FALL_RINGS) * 100, rel=0.01)
    assert "largest overshoot in ring_rise.txt is on the rising edge" in stdout


def test_settle_overshoot_of_an_exponential_is_zero(run_post):
    found = only_figures(run_post("settle", "fall_slow.txt", "--overshoot"), ["time_ns", "overshoot_pct"])
    assert found["overshoot_pct"] == 0.0


def test_settle_overshoot_of_an_inverted_response_fails(case, tmp_path, monkeypatch, capsys):
    rows = case("ring_rise.txt").read_text().splitlines()
    header = rows[1].split()
    column = header.index("v(hold)")
    flipped = [" ".join(f"{2.0 - float(value):.8e}" if index == column else value
                        for index, value in enumerate(row.split())) for row in rows[2:]]
    (tmp_path / "settle.txt").write_text("\n".join(rows[:2] + flipped) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["settle", "--overshoot"])
    stdout, stderr = capsys.readouterr()

    message = one_line_error(PostRun(code, stdout, stderr))
    assert "wrong way" in message


def test_acquire_open_overshoot(generator, run_post):
    run = run_post("acquire", "sar_ring.txt", "--overshoot")
    found = only_figures(run, ["open_time_ns", "time_ns", "open_overshoot_pct"])
    assert found["open_overshoot_pct"] == pytest.approx(max(generator.SAR_RINGS) * 100, rel=0.01)
    assert "largest open overshoot after the falling step" in run.stdout


def test_acquire_open_overshoot_of_an_exponential_is_zero(run_post):
    found = only_figures(run_post("acquire", "sar.txt", "--overshoot"), ["open_time_ns", "time_ns", "open_overshoot_pct"])
    assert found["open_overshoot_pct"] == 0.0


def test_acquire_overshoot_cut_short_fails(run_post):
    message = one_line_error(run_post("acquire", "sar_cut.txt", "--overshoot"))
    assert "cut short" in message


# ------------------------------------------------------------------------------
# wake
# ------------------------------------------------------------------------------

WAKE_BAND = 0.59e-3
PD_FALL   = 20e-6


def pd_wave(time, rise, fall, edge=5e-9):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return 3.3 * (up - down)


def wake_record(path, cases, end=PD_FALL + 11e-6, shared=True):
    """Waveform file with one hold and supply per case, each (start, final, tau, current, pd fall)."""
    grid = np.concatenate((np.linspace(0, end, 20001), np.linspace(PD_FALL, PD_FALL + 2e-6, 4001)))
    time = np.unique(np.round(grid, 12))
    columns = {"time": time}
    if shared:
        columns["v(pd)"] = pd_wave(time, 2e-6, PD_FALL)
    for number, (start, final, tau, current, fall) in enumerate(cases, 1):
        if not shared:
            columns[f"v(pd{number})"] = pd_wave(time, 2e-6, fall)
        since = np.clip(time - fall, 0, None)
        columns[f"v(hold{number})"] = final + (start - final) * np.exp(-since / tau)
        columns[f"i(vdd{number})"] = np.where(time > fall, -current, -1e-9)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
                    + "\n")


def run_wake(tmp_path, monkeypatch, capsys, cases, **options):
    wake_record(tmp_path / "wake.txt", cases, **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["wake", "--record", "wake.txt"])
    stdout, stderr = capsys.readouterr()
    return PostRun(code, stdout, stderr)


def test_wake_shared_pd(tmp_path, monkeypatch, capsys):
    cases = [(1.6, 0.4, 40e-9, 70e-6, PD_FALL), (0.4, 1.6, 60e-9, 75e-6, PD_FALL)]
    found = only_figures(run_wake(tmp_path, monkeypatch, capsys, cases), ["time_ns", "idd_ua"])

    # pd crosses its midpoint 2.5 ns after the fall starts
    expected = settled_after(60e-9, 1.2, WAKE_BAND) - 2.5e-9
    assert found["time_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert found["idd_ua"] == pytest.approx(75, rel=1e-6)


def test_wake_own_pd_each_case(tmp_path, monkeypatch, capsys):
    cases = [(1.6, 0.4, 40e-9, 70e-6, PD_FALL), (1.0, 1.6, 30e-9, 72e-6, PD_FALL - 10e-6)]
    run = run_wake(tmp_path, monkeypatch, capsys, cases, shared=False)
    found = only_figures(run, ["time_ns", "idd_ua"])

    assert found["time_ns"] == pytest.approx((settled_after(40e-9, 1.2, WAKE_BAND) - 2.5e-9) * 1e9, rel=0.02)
    assert found["idd_ua"] == pytest.approx(72, rel=1e-6)
    assert "case 2, pd falls at 10002.5 ns" in run.stdout


def test_wake_measures_against_its_own_final_value(tmp_path, monkeypatch, capsys):
    # settles 3 mV away from the source level, which the time must not see
    cases = [(1.6, 0.403, 40e-9, 70e-6, PD_FALL)]
    found = only_figures(run_wake(tmp_path, monkeypatch, capsys, cases), ["time_ns", "idd_ua"])
    assert found["time_ns"] == pytest.approx((settled_after(40e-9, 1.197, WAKE_BAND) - 2.5e-9) * 1e9, rel=0.02)


def test_wake_record_cut_short(tmp_path, monkeypatch, capsys):
    cases = [(1.6, 0.4, 40e-9, 70e-6, PD_FALL)]
    message = one_line_error(run_wake(tmp_path, monkeypatch, capsys, cases, end=PD_FALL + 5e-6))
    assert "record cut short" in message


def test_wake_needs_a_falling_pd(tmp_path, monkeypatch, capsys):
    cases = [(1.6, 0.4, 40e-9, 70e-6, PD_FALL + 20e-6)]
    message = one_line_error(run_wake(tmp_path, monkeypatch, capsys, cases, end=PD_FALL + 15e-6, shared=False))
    assert "pd must rise first and fall last" in message


def test_wake_slow_case_is_the_figure(tmp_path, monkeypatch, capsys):
    # 3 us of time constant leaves the band near the end of the record, far beyond any limit
    cases = [(1.6, 0.4, 40e-9, 70e-6, PD_FALL), (1.6, 0.4, 3e-6, 70e-6, PD_FALL)]
    run = run_wake(tmp_path, monkeypatch, capsys, cases)
    found = only_figures(run, ["time_ns", "idd_ua"])
    assert found["time_ns"] > 10000
    assert "slowest is case 2" in run.stdout


def test_wake_needs_each_supply(tmp_path, monkeypatch, capsys):
    path = tmp_path / "wake.txt"
    wake_record(path, [(1.6, 0.4, 40e-9, 70e-6, PD_FALL)])
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "i(vdd1)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["wake", "--record", "wake.txt"])
    stdout, stderr = capsys.readouterr()
    assert "no i(vdd1)" in one_line_error(PostRun(code, stdout, stderr))


# ------------------------------------------------------------------------------
# overload
# ------------------------------------------------------------------------------

OVERLOAD_FIGURES = ["time_ns", "kick_mv", "idd_low_ua", "idd_high_ua", "in_min_v", "in_max_v"]


def overload_settled(generator, side, tau):
    # from the level held on the capacitor to its own final value, off the source by OVERLOAD_FINAL
    final = generator.OVERLOAD_LEVELS[side][1] + generator.OVERLOAD_FINAL[side]
    return settled_after(tau, generator.OVERLOAD_OUT[side] - final, generator.ACQUIRE_BAND)


@pytest.mark.parametrize("name", ["overload_lh_first.txt", "overload_lh_second.txt",
                                  "overload_hl_first.txt", "overload_hl_second.txt"])
def test_overload_picks_the_slower_return(generator, run_post, name):
    order, taus = generator.OVERLOAD_TAUS[name]
    run = run_post("overload", name)
    found = only_figures(run, OVERLOAD_FIGURES)

    slower = max(taus, key=taus.get)
    expected = overload_settled(generator, slower, taus[slower])
    assert found["time_ns"] == pytest.approx(expected * 1e9, rel=0.02)
    assert f"slower return is from the {slower} hold" in run.stdout

    # the faster return is printed too, at its own time
    faster = min(taus, key=taus.get)
    time = overload_settled(generator, faster, taus[faster]) * 1e9
    line = next(line for line in run.stdout.splitlines()
                if line.startswith("overload: return to") and f"{generator.OVERLOAD_LEVELS[faster][1]:.4f} V" in line)
    assert float(line.split(" in ")[1].split(" ns")[0]) == pytest.approx(time, rel=0.02)


def test_overload_slower_return_is_not_the_order(generator):
    # the cases hold the slower return first and second in both orders of the holds
    seen = set()
    for order, taus in generator.OVERLOAD_TAUS.values():
        slower = max(taus, key=taus.get)
        seen.add((order, order.index(slower)))
    assert seen == {(("low", "high"), 0), (("low", "high"), 1), (("high", "low"), 0), (("high", "low"), 1)}


def test_overload_kick_supply_and_extremes(generator, run_post):
    found = only_figures(run_post("overload", "overload_hl_first.txt"), OVERLOAD_FIGURES)

    worst = max(abs(kick) for kick in generator.OVERLOAD_KICKS.values())
    assert found["kick_mv"] == pytest.approx(worst * 1e3, rel=1e-3)
    assert found["idd_low_ua"] == pytest.approx(generator.OVERLOAD_IDD["low"] * 1e6, rel=1e-3)
    assert found["idd_high_ua"] == pytest.approx(generator.OVERLOAD_IDD["high"] * 1e6, rel=1e-3)
    assert found["in_min_v"] == pytest.approx(generator.OVERLOAD_DIP["low"], abs=1e-4)
    assert found["in_max_v"] == pytest.approx(generator.VDD + generator.OVERLOAD_DIP["high"], abs=1e-4)


def test_overload_kick_of_each_return(generator, run_post):
    run = run_post("overload", "overload_lh_first.txt")
    kicks = [float(line.split("input kick ")[1].split(" mV")[0]) for line in run.stdout.splitlines()
             if "input kick" in line]
    assert kicks == pytest.approx([abs(generator.OVERLOAD_KICKS[side]) * 1e3 for side in ("low", "high")], rel=1e-3)


def test_overload_cut_in_the_last_window_fails(generator, run_post):
    message = one_line_error(run_post("overload", "overload_cut.txt"))
    assert message.startswith("lazslew.post overload: ")
    assert "record cut short" in message and f"{generator.OVERLOAD_CUT_WINDOW * 1e9:.1f} ns" in message


def test_overload_cut_while_held_fails(run_post):
    message = one_line_error(run_post("overload", "overload_cut_hold.txt"))
    assert "record cut short" in message and "high hold" in message and "no return" in message


def test_overload_missing_column_fails(run_post):
    message = one_line_error(run_post("overload", "overload_no_supply.txt"))
    assert "no column i(vdd)" in message



# ------------------------------------------------------------------------------
# lpmode
# ------------------------------------------------------------------------------

LPMODE_FIGURES = ["time_ns", "supply_error_pct", "idd_normal_ua", "idd_lp_ua"]
LPMODE_BAND    = 0.59e-3
IDD_NORMAL     = 70e-6
IDD_LOW        = 43e-6

# open phases of the sequence with the step in each, and the lp edges 20 ns after a closing edge (us)
LPMODE_OPEN    = [(1, 2), (3, 4), (5, 6), (7, 8), (12, 13), (14, 15), (16, 17)]
LPMODE_LP      = (6.02, 15.02)


def ramps(time, corners):
    points, levels = zip(*corners)
    return np.interp(time, points, levels)


def lpmode_record(path, taus=(30e-9, 40e-9), supplies=(IDD_LOW, IDD_NORMAL), end=21e-6, lp_edges=LPMODE_LP,
                  held_low=IDD_LOW, tilt=0.0, drop=()):
    """Waveform file of the lpmode sequence; the acquisitions after the lp edges settle with taus."""
    grid = np.concatenate([np.linspace(0, end, 42001)] +
                          [np.linspace(closed * 1e-6, closed * 1e-6 + 0.9e-6, 9001) for _, closed in LPMODE_OPEN])
    time = np.unique(np.round(grid[grid <= end], 13))

    ctl = [(0, 3.3)]
    source = [(0, 0.4)]
    level = 0.4
    for opened, closed in LPMODE_OPEN:
        ctl += [(opened * 1e-6, 3.3), (opened * 1e-6 + 1e-9, 0), (closed * 1e-6, 0), (closed * 1e-6 + 1e-9, 3.3)]
        source += [(opened * 1e-6 + 20e-9, level), (opened * 1e-6 + 22e-9, 2.0 - level)]
        level = 2.0 - level
    ctl.append((end + 1e-6, 3.3))
    source.append((end + 1e-6, level))
    lp = [(0, 0)]
    for rank, edge in enumerate(lp_edges):
        high = 3.3 if rank % 2 == 0 else 0
        lp += [(edge * 1e-6, 3.3 - high), (edge * 1e-6 + 2e-9, high)]
    lp.append((end + 1e-6, lp[-1][1]))

    # hold follows the source from each closing edge, held while the switch is open
    hold = np.full(time.shape, 0.4)
    start = 0.4
    for number, (opened, closed) in enumerate(LPMODE_OPEN):
        target = 2.0 - start
        closing = closed * 1e-6 + 0.5e-9
        tau = 20e-9
        for edge, slow in zip(lp_edges, taus):
            if closing < edge * 1e-6 < closing + 1e-6:
                tau = slow
        after = time >= closing
        hold[after] = target + (start - target) * np.exp(-(time[after] - closing) / tau)
        start = target

    # every supply falls by tilt (A/V) as the source rises from 0.4 V
    lp_high = ramps(time, lp) > 1.65
    level = ramps(time, source)
    fall = tilt * (level - 0.4)
    supply = np.where(lp_high, supplies[0], supplies[1]) - fall
    columns = {"time": time, "v(src)": level, "v(ctl)": ramps(time, ctl), "v(lp)": ramps(time, lp),
               "v(hold)": hold, "i(vdd)": -supply, "i(vddn)": fall - IDD_NORMAL, "i(vddl)": fall - held_low,
               "v(holdn)": hold, "v(holdl)": hold}
    names = [name for name in columns if name not in drop]
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
                    + "\n")


def run_lpmode(tmp_path, monkeypatch, capsys, **options):
    lpmode_record(tmp_path / "lpmode.txt", **options)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["lpmode"])
    stdout, stderr = capsys.readouterr()
    return PostRun(code, stdout, stderr)


def lpmode_expected(tau, lp_edge):
    # closing edge 0.5 ns after each whole microsecond, lp crossing its middle 1 ns after its edge starts
    closing = math.floor(lp_edge) * 1e-6 + 0.5e-9
    return (closing + settled_after(tau, 1.2, LPMODE_BAND) - (lp_edge * 1e-6 + 1e-9)) * 1e9


@pytest.mark.parametrize("taus, slower", [((30e-9, 40e-9), "falling"), ((45e-9, 25e-9), "rising")])
def test_lpmode_slower_toggle(tmp_path, monkeypatch, capsys, taus, slower):
    run = run_lpmode(tmp_path, monkeypatch, capsys, taus=taus)
    found = only_figures(run, LPMODE_FIGURES)

    expected = max(lpmode_expected(tau, edge) for tau, edge in zip(taus, LPMODE_LP))
    assert found["time_ns"] == pytest.approx(expected, rel=0.02)
    assert f"slowest acquisition after the {slower} lp edge" in run.stdout
    assert found["supply_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["idd_normal_ua"] == pytest.approx(70, rel=1e-6)
    assert found["idd_lp_ua"] == pytest.approx(43, rel=1e-6)


def test_lpmode_reads_the_supply_at_rest(tmp_path, monkeypatch, capsys):
    run = run_lpmode(tmp_path, monkeypatch, capsys)
    assert "at rest in low-power mode from 11500.0 ns to 12000.0 ns" in run.stdout
    assert "at rest in normal mode from 20500.0 ns to 21000.0 ns" in run.stdout


def test_lpmode_held_supplies_are_the_larger_of_both_rests(tmp_path, monkeypatch, capsys):
    # low-power rest at in = 0.4 V, normal rest at 1.6 V, where every supply is 2 uA less
    run = run_lpmode(tmp_path, monkeypatch, capsys, tilt=2e-6 / 1.2)
    found = only_figures(run, LPMODE_FIGURES)
    assert found["idd_normal_ua"] == pytest.approx(70, rel=1e-6)
    assert found["idd_lp_ua"] == pytest.approx(43, rel=1e-6)
    assert found["supply_error_pct"] == pytest.approx(0, abs=1e-9)
    assert "supply 68.00 uA against 68.00 uA held in that mode" in run.stdout


def test_lpmode_latched_fold_shows_in_the_supply(tmp_path, monkeypatch, capsys):
    # back in normal mode the folds stay latched and the buffer draws 90 uA
    run = run_lpmode(tmp_path, monkeypatch, capsys, supplies=(IDD_LOW, 90e-6))
    found = only_figures(run, LPMODE_FIGURES)
    assert found["supply_error_pct"] == pytest.approx((90 - 70) / 70 * 100, rel=1e-6)
    assert "largest supply error at rest in normal mode" in run.stdout


def test_lpmode_needs_lp_to_fall(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, lp_edges=(6.02,)))
    assert "lp must rise and then fall" in message


def test_lpmode_flat_lp_fails(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, lp_edges=()))
    assert "v(lp): the stimulus is flat" in message


def test_lpmode_edge_in_an_open_phase_fails(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, lp_edges=(6.02, 14.5)))
    assert "falling lp edge at 14501.0 ns falls in no closed phase" in message


def test_lpmode_edge_after_settling_fails(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, lp_edges=(6.5, 15.02)))
    assert "already within 0.59 mV" in message and "6501.0 ns" in message


def test_lpmode_cut_in_the_acquisition_fails(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, end=15.5e-6))
    assert "record cut short" in message


def test_lpmode_cut_in_the_rest_fails(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, end=19e-6))
    assert "no rest of 3500.0 ns" in message and "falling lp edge at 15021.0 ns" in message


def test_lpmode_copies_in_one_mode_fail(tmp_path, monkeypatch, capsys):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, held_low=IDD_NORMAL))
    assert "at least 10% less expected" in message


@pytest.mark.parametrize("column", ["i(vddl)", "v(holdn)", "v(lp)"])
def test_lpmode_missing_column_fails(tmp_path, monkeypatch, capsys, column):
    message = one_line_error(run_lpmode(tmp_path, monkeypatch, capsys, drop=(column,)))
    assert f"no column {column}" in message
