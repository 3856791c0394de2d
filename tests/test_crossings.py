# ------------------------------------------------------------------------------
# test_crossings.py : figures and limits of the crossing runs
# ------------------------------------------------------------------------------

import pytest

from lazslew import crossings

LIMITS = """
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "phase_margin_closed"
figure = "loop.pm_closed_deg"
min    = 60

[[spec]]
name   = "phase_margin_open"
figure = "loop.pm_open_deg"
min    = 45

[[spec]]
name    = "supply_current"
figure  = "iq.idd_ua"
max     = 90
corners = ["tt"]
reason  = "typical only"

[[spec]]
name    = "thd"
figure  = "thd.thd_dbc"
max     = -70

[[spec]]
name    = "thd_stretch"
figure  = "thd.thd_dbc"
max     = -76
stretch = true

[[spec]]
name    = "thd_mismatch"
figure  = "thd.thd_dbc"
max     = -70
samples = 30
corners = ["tt"]
reason  = "mismatch at tt"

[[spec]]
name   = "settling_skewed"
figure = "settle_skew.time_ns"
max    = 500
"""

CONFIG = """
include = "signoff/limits.toml"

[[corner]]
name    = "tt_wcs"
process = "tt"
vdd     = 3.3
temp    = 27
res     = "wcs"
cap     = "wcs"
"""


@pytest.fixture
def specs(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "copy.toml").write_text(CONFIG)
    config = crossings.read_config("signoff/copy.toml", root=tmp_path)
    assert [corner["name"] for corner in config["corners"]] == ["tt", "tt_wcs"]
    return config["specs"]


def statuses(figures):
    return {figure.name: figure.status for figure in figures}


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_figure_line_met(specs):
    output = ("loop tt_wcs: fu_closed=6.3254e+06, phase_closed=-101.04, pm_closed_deg=78.962, "
              "fu_open=1.4066e+07, phase_open=-114.18, pm_open_deg=65.821\n"
              "row phase_margin_closed, met on the schematic: 78.9618 deg (at least 60) at tt_wcs\n")
    figures, reason = crossings.check_run("loop", "tt_wcs", output, specs)
    assert reason == ""
    assert statuses(figures) == {"fu_closed": "no limit", "phase_closed": "no limit", "pm_closed_deg": "met",
                                 "fu_open": "no limit", "phase_open": "no limit", "pm_open_deg": "met"}
    closed = next(figure for figure in figures if figure.name == "pm_closed_deg")
    assert closed.value == pytest.approx(78.962)
    assert closed.limit == "at least 60"


def test_figure_line_missed(specs):
    figures, reason = crossings.check_run("loop", "tt_wcs", "loop tt_wcs: pm_closed_deg=58.1, pm_open_deg=47\n",
                                          specs)
    assert reason == ""
    assert statuses(figures) == {"pm_closed_deg": "missed", "pm_open_deg": "met"}


def test_stretch_and_mismatch_rows_do_not_gate(specs):
    figures, reason = crossings.check_run("thd", "tt_wcs", "thd tt_wcs: thd_dbc=-72.5\n", specs)
    assert reason == ""
    assert figures[0].status == "met"
    assert figures[0].rows == "thd"
    assert figures[0].stretch == "at most -76, missed"


def test_row_of_other_corners_does_not_judge(specs):
    figures, _ = crossings.check_run("iq", "tt_wcs", "iq tt_wcs: idd_ua=95.2\n", specs)
    assert figures[0].status == "not judged, beyond"
    figures, _ = crossings.check_run("iq", "tt", "iq tt: idd_ua=95.2\n", specs)
    assert figures[0].status == "missed"


def test_negative_against_lone_max_is_missed(specs):
    figures, reason = crossings.check_run("settle_skew", "tt_wcs", "settle_skew tt_wcs: time_ns=-3.2\n", specs)
    assert reason == ""
    assert figures[0].status == "missed"


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

def test_missing_figure_fails(specs):
    figures, reason = crossings.check_run("loop", "tt_wcs", "loop tt_wcs: pm_closed_deg=78.9\n", specs)
    assert "missing figure loop.pm_open_deg" in reason


def test_no_bench_line_fails(specs):
    figures, reason = crossings.check_run("noise", "tt_wcs", "Not a sign-off.\n", specs)
    assert figures == []
    assert "no line" in reason


@pytest.mark.parametrize("line", [
    "thd tt_wcs: ngspice: Error: unknown subckt: xbad, Simulation interrupted due to error!",
    "thd tt_wcs: no line 'name = number' was printed",
    "thd tt_wcs: thd_dbc=-7x.5",
    "thd tt_wcs: thd_dbc=nan",
    "thd tt_wcs: thd_dbc=-72.5, thd_dbc=-73.1",
    "thd tt_wcs: thd_dbc=-72.5 dBc",
])
def test_garbled_line_fails(specs, line):
    figures, reason = crossings.check_run("thd", "tt_wcs", line + "\n", specs)
    assert figures == []
    assert reason != ""


def test_other_corner_line_is_not_taken(specs):
    figures, reason = crossings.check_run("thd", "tt_wcs", "thd tt: thd_dbc=-72.5\n", specs)
    assert figures == []
    assert "no line" in reason


def test_start_benches_only_at_sf_and_fs():
    runs = []
    names = [crossing[0] for crossing in crossings.CROSSINGS]
    for bench in crossings.BENCHES:
        runs += [crossings.Run(bench, name, ["signoff"], crossings.RUNS / bench, netlist="extracted")
                 for name in names]
    for bench in crossings.START_BENCHES:
        runs += [crossings.Run(bench, name, ["signoff"], crossings.RUNS / bench, netlist="extracted")
                 for name in crossings.START_CROSSINGS]
    text = crossings.document(runs, [], 60.0)

    grid = text.split("2. Summary")[1].split("3. Figures")[0]
    wake = grid.split("   * - wake\n")[1].split("   * -")[0]
    cells = [line.strip()[2:] for line in wake.splitlines() if line.strip().startswith("- ")]
    expected = ["not judged" if name in crossings.START_CROSSINGS else "not run" for name in names]
    assert cells == expected
