# ------------------------------------------------------------------------------
# test_settle_skew_find.py : how settle_skew finds and shifts M1
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import figures
from lazslew import netlist
from lazslew.netlist import NetlistError

LEAVES = ["lazslew_bias", "lazslew_wta", "lazslew_load", "lazslew_mirror"]


def cells(*leaves):
    return "\n".join(netlist.schematic_level(leaf) for leaf in leaves)


@pytest.fixture(scope="module")
def skew(bench):
    return bench("settle_skew")


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_schematic_m1(skew):
    levels, found = skew.find_m1(cells(*LEAVES))
    assert [piece.path for piece in found] == [("xwta", "xm1")]
    assert skew.threshold(found[0]) == "@n.xdut.xcore.xwta.xm1.nsg13_hv_pmos[delvto]"
    assert ".subckt lazslew_core " in levels
    assert ".subckt lazslew " in levels


def test_schematic_without_bias_fails(skew):
    with pytest.raises(NetlistError, match="lazslew_bias.*list it in the bench's cell"):
        skew.find_m1(cells("lazslew_wta", "lazslew_load", "lazslew_mirror"))


# ------------------------------------------------------------------------------
# Flat core
# ------------------------------------------------------------------------------

def test_flat_core_m1(skew, case):
    levels, found = skew.find_m1(case("core_flat.spice").read_text())
    assert [piece.instance.name for piece in found] == ["X1", "X5", "X7", "X10"]
    assert netlist.width(found) == pytest.approx(48e-6)
    assert ".subckt lazslew_core " not in levels
    assert ".subckt lazslew " in levels

    control = skew.control(found)
    for piece in ("x1", "x5", "x7", "x10"):
        assert f"alter @n.xdut.xcore.{piece}.nsg13_hv_pmos[delvto] = skew_base_" in control
    assert control.count("+ 0.012") == 4
    assert control.count("- 0.012") == 4


def test_flat_core_with_schematic_names(skew, case):
    _, found = skew.find_m1(case("core_flat_prefixed.spice").read_text())
    assert len(found) == 4


def test_flat_core_unlabelled_fails(skew, case):
    with pytest.raises(NetlistError, match=r"no net there is named a or s; an unlabelled net .* must label it"):
        skew.find_m1(case("core_flat_numbered.spice").read_text())


def test_flat_core_missing_piece_fails(skew, case):
    with pytest.raises(NetlistError, match=r"3 of sg13_hv_pmos .* 36 um wide in all, the schematic has 48 um"):
        skew.find_m1(case("core_flat_missing_m1.spice").read_text())


# ------------------------------------------------------------------------------
# Shift read back and printing
# ------------------------------------------------------------------------------

def test_shifts_read_back(skew):
    log = "skew_read plus 0 0.012\nskew_read plus 1 0.012\nskew_read minus 0 -0.012\nskew_read minus 1 -0.012\n"
    skew.check_shifts(log, 2)


@pytest.mark.parametrize("log", ["skew_read plus 0 0.012\n",
                                 "skew_read plus 0 0.012\nskew_read minus 0 0\n",
                                 "skew_read plus 0 0\nskew_read minus 0 -0.012\n"])
def test_missed_shift_fails(skew, log):
    with pytest.raises(skew.SkewError, match="reads back"):
        skew.check_shifts(log, 1)


def test_main_prints_one_figure(skew, case, tmp_path, monkeypatch, capsys):
    def simulate(folder, text, count):
        assert "alter @n.xdut.xcore.x10.nsg13_hv_pmos[delvto]" in text
        shutil.copy(case("rise_slow.txt"), folder / "skew_plus.txt")
        shutil.copy(case("fall_slow.txt"), folder / "skew_minus.txt")

    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(case("core_flat.spice")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(skew, "simulate", simulate)
    assert skew.main() == 0

    stdout = capsys.readouterr().out
    assert list(figures(stdout)) == ["time_ns"]
    assert "settle_skew: found 4 M1 devices in lazslew_core, 48 um in all" in stdout
