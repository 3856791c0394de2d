# ------------------------------------------------------------------------------
# test_records.py : long-record files, printed figures and the generated page
# ------------------------------------------------------------------------------

import importlib.util
import os
import stat
from pathlib import Path

import pytest

from lazslew import records
from lazslew.linearity import LinearityError, code_levels
from lazslew.spectrum import SpectrumError, coherent_figures
from lazslew.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("long_records", ROOT / "doc" / "long_records.py")
long_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(long_records)


def fake_tool(folder, name, output, code=0):
    path = folder / name
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

def test_coherent_record_with_planted_third(generator, case):
    _, _, samples = records.sine_record(case("coherent_third.txt"), generator.COHERENT_POINTS,
                                        generator.COHERENT_CYCLES)
    figures = coherent_figures(samples, generator.COHERENT_CYCLES)

    assert figures.thd_dbc == pytest.approx(generator.COHERENT_THIRD, abs=1.0)
    assert figures.sfdr_dbc == pytest.approx(-generator.COHERENT_THIRD, abs=1.0)
    assert figures.spur_bin == 3 * generator.COHERENT_CYCLES


def test_coherent_record_cut_short_fails(generator, case):
    with pytest.raises(SpectrumError, match="the window of 256 samples needs 100.000 us to 355.000 us"):
        records.sine_record(case("coherent_cut.txt"), generator.COHERENT_POINTS, generator.COHERENT_CYCLES)


def test_missing_record_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        records.sine_record(tmp_path / "fft.txt", 256, 13)
    with pytest.raises(WaveformError, match="no such waveform file"):
        records.ramp_record(tmp_path / "ramp.txt")


def test_ramp_record_with_planted_bump(generator, case):
    result = records.ramp_record(case("ramp_bump.txt"))

    assert result.inl_lsb == pytest.approx(generator.RAMP_BUMP, abs=0.01)
    assert result.level == pytest.approx(code_levels()[generator.RAMP_BUMP_CODE], abs=0.5 * generator.RAMP_LSB)
    assert result.gain == pytest.approx(generator.RAMP_GAIN, rel=1e-6)


def test_ramp_short_of_the_range_fails(case):
    with pytest.raises(LinearityError, match="to 1.5000 V, the codes need"):
        records.ramp_record(case("ramp_short.txt"))


def test_ramp_that_falls_fails(case):
    with pytest.raises(LinearityError, match="not monotonic"):
        records.ramp_record(case("ramp_falls.txt"))


def test_truncated_ramp_fails(case):
    with pytest.raises(WaveformError, match="truncated"):
        records.ramp_record(case("ramp_cut.txt"))


def test_spur_order_follows_the_fold():
    assert records.spur_order(3 * 821) == 3
    assert records.spur_order(16384 - 10 * 821) == 10
    assert records.spur_order(1000) is None


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

def test_printed_value_once():
    assert records.printed("x\nhold_noise_vrms = 5.93888E-05\n", "hold_noise_vrms") == pytest.approx(5.93888e-5)


@pytest.mark.parametrize("output, count", [
    ("nothing here\n", 0),
    ("hold_noise_vrms =\n", 0),
    ("hold_noise_vrms = nan\n", 0),
    ("hold_noise_vrms = 1e-5\nhold_noise_vrms = 2e-5\n", 2),
])
def test_printed_value_missing_or_repeated_fails(output, count):
    with pytest.raises(records.RecordError, match=f"printed hold_noise_vrms {count} times, once expected"):
        records.printed(output, "hold_noise_vrms")


def test_signoff_figures_read(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", fake_tool(tmp_path, "signoff", "thd tt: thd_dbc=-82.008\nrow thd, met"))
    command, figures = records.signoff_sim("thd", "tt", tmp_path / "thd_row", ["--samples", "0"])

    assert figures == {"thd_dbc": pytest.approx(-82.008)}
    assert command[-4:] == ["--samples", "0", "--out", str(tmp_path / "thd_row")]
    assert (tmp_path / "thd_row.log").read_text().startswith("thd tt:")


def test_signoff_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", fake_tool(tmp_path, "signoff", "model: fit failed", code=1))
    with pytest.raises(records.RecordError, match="exited 1: model: fit failed"):
        records.signoff_sim("model", "tt", tmp_path / "fit")


def test_signoff_without_the_figure_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", fake_tool(tmp_path, "signoff", "thd ss_hot: thd_dbc=-80"))
    with pytest.raises(records.RecordError, match="no line 'thd tt: ...'"):
        records.signoff_sim("thd", "tt", tmp_path / "thd_row")


def test_fit_without_its_files_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", fake_tool(tmp_path, "signoff", "model tt: settle_diff_pct=0.03"))
    with pytest.raises(records.RecordError, match="left no .*header.spice"):
        records.fit_model("tt", tmp_path)


def test_fit_without_settle_diff_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SIGNOFF", fake_tool(tmp_path, "signoff", "model tt: gm_us=338"))
    with pytest.raises(records.RecordError, match="printed no settle_diff_pct"):
        records.fit_model("tt", tmp_path)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.write_text("set num_threads=1\n")
    fit = records.Fit("tt", [], {}, tmp_path / "header.spice", tmp_path / "model.spice", init, "extracted",
                      "extracted core, lazslew_bias schematic")
    monkeypatch.setattr(records, "NGSPICE", fake_tool(tmp_path, "ngspice", "Error: unknown subckt: lazslew_model"))
    with pytest.raises(records.RecordError, match="ngspice failed on .*fft.sp: Error: unknown subckt"):
        records.ngspice(fit, tmp_path / "record", "fft", "title\n.end\n")
    assert (tmp_path / "record" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_views_from_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench thd\n* lazslew_core, extracted by Magic\n.subckt lazslew_core a\n"
                     "* lazslew_bias\n.subckt lazslew_bias vdd vss ibias nbias\n")
    assert records.cell_view(cells) == "extracted"
    assert records.netlist_view(cells) == "extracted core, lazslew_bias schematic"

    cells.write_text(".subckt lazslew_core vdd vss inp inm out nbias\n")
    assert records.cell_view(cells) == "schematic"
    with pytest.raises(records.RecordError, match="holds no lazslew_bias"):
        records.netlist_view(cells)
    with pytest.raises(records.RecordError, match="is missing"):
        records.cell_view(tmp_path / "none.spice")


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def test_each_target_keeps_the_other_section():
    first = long_records.merge("", "fft", "2. Coherent FFT\n---------------\n\nTHD of -92 dBc.\n")
    assert "THD of -92 dBc." in first
    assert "This section has not been generated yet. ``make inl`` writes it." in first

    second = long_records.merge(first, "inl", "3. Integral nonlinearity\n------------------------\n\nINL of 0.01.\n")
    assert "THD of -92 dBc." in second
    assert "INL of 0.01." in second
    assert "not been generated yet" not in second

    third = long_records.merge(second, "fft", "2. Coherent FFT\n---------------\n\nTHD of -90 dBc.\n")
    assert "THD of -92 dBc." not in third
    assert "THD of -90 dBc." in third
    assert "INL of 0.01." in third
    assert third.count(".. begin section") == 2


def test_garbled_page_loses_only_the_other_section():
    page = long_records.merge("2. Coherent FFT\nno marks here\n", "inl", "3. Integral nonlinearity\n")
    assert "no marks here" not in page
    assert "``make fft`` writes it" in page


def test_failed_record_keeps_its_row():
    rows = [records.Row("tt", reason="ngspice failed on fft.sp: timestep too small"),
            records.Row("ss_hot", figures={"settle_diff_pct": 0.5}, reason="the model fit at ss_hot left no x"),
            records.Row("ff_cold")]
    target = records.Target("2026-01-01 00:00 UTC", 1.0, {"model/lazslew.va": "0123456789ab"}, [])
    text = long_records.fft_section(rows, target)
    lines = text.splitlines()

    assert any(line.startswith("tt ") and "failed" in line for line in lines)
    assert any(line.startswith("ss_hot ") and "0.500" in line for line in lines)
    assert "- tt: ngspice failed on fft.sp: timestep too small." in text
    assert "target exited non-zero" in text


def test_table_columns_line_up():
    text = long_records.table(["Corner", "INL (LSB)"], [["tt", "-0.0048"], ["ff_cold", "0.01"]])
    lines = text.splitlines()

    assert lines[0] == "=======  =========="[:len(lines[0])]
    assert all(len(line) <= len(lines[0]) for line in lines)
    assert lines[3].index("-0.0048") == lines[1].index("INL")


def test_failing_corners_exit_non_zero(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setattr(records, "SIGNOFF", fake_tool(tmp_path, "signoff", "no figures", code=1))
    monkeypatch.setattr(records, "NGSPICE", fake_tool(tmp_path, "ngspice", ""))

    assert long_records.main(["inl"]) == 1
    page = (tmp_path / long_records.DOC).read_text()
    for corner in records.CORNERS:
        assert f"- ``signoff sim signoff/lazslew.toml model --corner {corner} --out build/records/inl/{corner}/fit``" in page
        assert f"- {corner}: " in page and f"model --corner {corner} --out build/records/inl/{corner}/fit exited 1: no figures" in page
    assert (tmp_path / long_records.INL_PLOT).stat().st_size > 0
    assert long_records.main(["spectrum"]) == 2
    assert os.path.samefile(os.getcwd(), tmp_path)


def test_model_changed_during_the_run_fails(tmp_path, monkeypatch):
    (tmp_path / "doc").mkdir()
    source = tmp_path / "lazslew.va"
    source.write_text("module lazslew_ota;\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setattr(records, "MODEL_SOURCES", [source.name])
    signoff = tmp_path / "signoff"
    signoff.write_text(f"#!/bin/sh\necho changed >> {source}\nexit 1\n")
    signoff.chmod(0o755)
    monkeypatch.setattr(records, "SIGNOFF", str(signoff))
    monkeypatch.setattr(records, "NGSPICE", fake_tool(tmp_path, "ngspice", ""))

    assert long_records.main(["fft"]) == 1
    page = (tmp_path / long_records.DOC).read_text()
    assert "The following files changed while the target ran" in page
    assert "lazslew.va." in page
