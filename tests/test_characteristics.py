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


def test_printed_row_has_no_limit():
    printed = {"name": "offset_shift_lp", "unit": "mV", "stretch": True}
    assert characteristics.limit_text(printed) == "printed"
    assert characteristics.holds(printed, 0.3)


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


# ------------------------------------------------------------------------------
# Abstract and kit
# ------------------------------------------------------------------------------

LEF_TEXT = """VERSION 5.7 ;
MACRO lazslew
  CLASS BLOCK ;
  SIZE 121.200 BY 164.800 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 162.800 121.200 164.800 ;
    END
  END vdd
  PIN in
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 133.850 1.000 134.350 ;
    END
  END in
  OBS
    LAYER Metal1 ;
      RECT 1.500 5.000 60.000 159.070 ;
      RECT 60.000 5.000 118.820 100.000 ;
    LAYER TopMetal1 ;
      RECT 31.040 7.050 113.470 146.000 ;
  END
END lazslew
END LIBRARY
"""


def test_abstract_reads_size_pins_and_obstructions(tmp_path, monkeypatch):
    lef = tmp_path / "lazslew.lef"
    lef.write_text(LEF_TEXT)
    monkeypatch.setattr(characteristics, "LEF", lef)
    size, pins, blocked = characteristics.abstract()
    assert size == (121.2, 164.8)
    assert [(name, direction, metal) for name, direction, metal, _ in pins] == [
        ("vdd", "INOUT", "Metal4"), ("in", "INPUT", "Metal3")]
    assert pins[1][3] == [0.0, 133.85, 1.0, 134.35]
    assert blocked == {"Metal1": [1.5, 5.0, 118.82, 159.07], "TopMetal1": [31.04, 7.05, 113.47, 146.0]}


def test_abstract_unparsed_obstruction_fails(tmp_path, monkeypatch):
    lef = tmp_path / "lazslew.lef"
    lef.write_text(LEF_TEXT.replace("RECT 31.040 7.050 113.470 146.000 ;", "POLYGON 31 7 113 7 113 146 ;"))
    monkeypatch.setattr(characteristics, "LEF", lef)
    with pytest.raises(characteristics.TableError, match="unparsed OBS line"):
        characteristics.abstract()


def test_abstract_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characteristics, "LEF", tmp_path / "lazslew.lef")
    monkeypatch.setattr(characteristics, "ROOT", tmp_path)
    with pytest.raises(characteristics.TableError, match="run `make layout` first"):
        characteristics.abstract()


def test_kit_version_from_changelog_and_versions(tmp_path, monkeypatch):
    (tmp_path / "CHANGELOG.md").write_text("# Changelog\n\n## [Unreleased] - 2024-10-14\n\n### Added\n"
                                           "## [0.1.0] - 2023-01-01\n")
    (tmp_path / "versions.txt").write_text("ngspice 43\nmagic 8.3.589\n\n")
    monkeypatch.setattr(characteristics, "KIT", tmp_path)
    assert characteristics.kit_version() == ("Unreleased", "2024-10-14", ["ngspice 43", "magic 8.3.589"])


def test_kit_version_without_a_dated_entry_fails(tmp_path, monkeypatch):
    (tmp_path / "CHANGELOG.md").write_text("# Changelog\n\n## Unreleased\n")
    (tmp_path / "versions.txt").write_text("ngspice 43\n")
    monkeypatch.setattr(characteristics, "KIT", tmp_path)
    with pytest.raises(characteristics.TableError, match="no dated entry"):
        characteristics.kit_version()
