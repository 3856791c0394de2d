# ------------------------------------------------------------------------------
# test_characteristics.py : worst figure of each datasheet row
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("characteristics", ROOT / "doc" / "characteristics.py")
characteristics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(characteristics)

UPPER = {"name": "settling", "max": 500, "unit": "ns"}
LOWER = {"name": "slew_rate", "min": 60, "unit": "V/us"}


@pytest.mark.parametrize("measured", [[("tt", 135.4), ("ss_hot", 171.1)], [("ss_hot", 171.1), ("tt", 135.4)]])
def test_worst_of_an_upper_limit_in_both_orders(measured):
    assert characteristics.worst(UPPER, measured) == ("ss_hot", 171.1)


@pytest.mark.parametrize("measured", [[("tt", 60.7), ("ss_hot", 44.9)], [("ss_hot", 44.9), ("tt", 60.7)]])
def test_worst_of_a_lower_limit_in_both_orders(measured):
    assert characteristics.worst(LOWER, measured) == ("ss_hot", 44.9)


def test_verdict_against_either_limit():
    assert characteristics.holds(UPPER, 500) and not characteristics.holds(UPPER, 500.1)
    assert characteristics.holds(LOWER, 60) and not characteristics.holds(LOWER, 44.9)


def test_garbled_value_fails(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "lazslew" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nsettling,tt,n/a,ns,schematic\n")
    monkeypatch.setattr(characteristics, "ROOT", tmp_path)
    with pytest.raises(characteristics.TableError, match="holds 'n/a'"):
        characteristics.values("lazslew")


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characteristics, "ROOT", tmp_path)
    with pytest.raises(characteristics.TableError, match="is missing"):
        characteristics.values("lazslew")


def test_printed_figures_of_a_deck_and_a_post_script():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "idd_run             =  -6.798348e-05\n"
            "entry_ns = 51.37\n"
            "fvf: follower drain-source voltage over saturation at in = 0.4 V: 0.115 V\n"
            "entry_ns = 52.5\n")
    assert characteristics.printed(text) == {"idd_run": -6.798348e-05, "entry_ns": 52.5}


def test_printed_figure_missing_fails(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "lazslew" / "spec" / "pdown" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("idd_ua = 0.0035\nentry_ns = n/a\n")
    monkeypatch.setattr(characteristics, "ROOT", tmp_path)
    assert characteristics.printed_figure("lazslew", "pdown", "tt", "idd_ua") == pytest.approx(0.0035)
    with pytest.raises(characteristics.TableError, match="no figure entry_ns"):
        characteristics.printed_figure("lazslew", "pdown", "tt", "entry_ns")


@pytest.mark.parametrize("measured, corner, text", [
    ([("tt", 110.4), ("ss_hot", 139.1)], "ss_hot", "139.1"),
    ([("tt sample 1", 105.5), ("tt sample 2", 161.0), ("tt sample 3", 104.1)], "tt", "104.1 to 161"),
    ([("tt, sigma of 30 samples", 1.51)], "tt", "1.51"),
    ([("ff_cold temp=85 vdd=3.0", 76.2)], "ff_cold", "76.2"),
    ([("tt", 68.96)], "ss_cold", ""),
])
def test_corner_cell(measured, corner, text):
    assert characteristics.corner_cell(measured, corner) == text


def test_readme_results_replaced_between_the_markers():
    text = f"# lazslew\n\n{characteristics.BEGIN}\nold table\n{characteristics.END}\n\n## 3. Use\n"
    new = characteristics.updated_readme(text, "new table")
    assert "old table" not in new and "new table" in new and new.endswith("## 3. Use\n")


@pytest.mark.parametrize("text", ["no markers at all\n", f"{characteristics.END}\n{characteristics.BEGIN}\n"])
def test_readme_without_its_markers_fails(text):
    with pytest.raises(characteristics.TableError, match="markers"):
        characteristics.updated_readme(text, "table")
