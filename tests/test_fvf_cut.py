# ------------------------------------------------------------------------------
# test_fvf_cut.py : where the fvf bench cuts S, schematic and flat core
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from lazslew import netlist
from lazslew.netlist import NetlistError

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
LEAVES = ["lazslew_bias", "lazslew_wta", "lazslew_load", "lazslew_mirror"]


def cells(*leaves):
    """The leaves as signoff hands them over, one file with no .include."""
    return "\n".join(netlist.schematic_level(leaf) for leaf in leaves)


def lines_of(text, subcircuit):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {subcircuit} "))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end + 1]


@pytest.fixture(scope="module")
def fvf(bench):
    return bench("fvf")


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_schematic_cut_in_the_wta(fvf):
    text, path, net, found = fvf.probed(cells(*LEAVES))
    assert [piece.path for piece in found] == [("xwta", "xm5"), ("xwta", "xm6")]
    assert (path, net) == ("xcore.xwta", "s")
    assert netlist.width(found) == pytest.approx(80e-6)

    wta = lines_of(text, "lazslew_wta")
    assert [line.split()[1] for line in wta if line.startswith(("XM5 ", "XM6 "))] == ["fvf_shunt", "fvf_shunt"]
    assert wta[-3:-1] == ["vfvfprobe fvf_shunt s dc 0 ac {tian_v}", "ifvfprobe 0 s dc 0 ac {tian_i}"]
    assert text.lower().count(".subckt lazslew_core ") == 1


def test_schematic_without_a_leaf_fails(fvf):
    with pytest.raises(NetlistError, match="lazslew_load.*list it in the bench's cell"):
        fvf.probed(cells("lazslew_bias", "lazslew_wta", "lazslew_mirror"))


# ------------------------------------------------------------------------------
# Flat core
# ------------------------------------------------------------------------------

def test_flat_core_cut(fvf, case):
    text, path, net, found = fvf.probed(case("core_flat.spice").read_text())
    assert [piece.instance.name for piece in found] == ["X14", "X15", "X16"]
    assert (path, net) == ("xcore", "s")
    assert netlist.width(found) == pytest.approx(80e-6)

    core = lines_of(text, "lazslew_core")
    assert "X14 fvf_shunt gp vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0" in core
    assert "X15 vdd gp fvf_shunt vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0" in core
    assert "X16 fvf_shunt gm vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 m=2 pre_layout=0" in core
    assert core[-3:-1] == ["vfvfprobe fvf_shunt s dc 0 ac {tian_v}", "ifvfprobe 0 s dc 0 ac {tian_i}"]
    assert text.lower().count(".subckt lazslew_core ") == 1
    assert "X1 a inp s s sg13_hv_pmos" in text


def test_flat_core_with_schematic_names(fvf, case):
    text, path, net, found = fvf.probed(case("core_flat_prefixed.spice").read_text())
    assert len(found) == 3
    assert (path, net) == ("xcore", "xwta_s")
    assert "vfvfprobe fvf_shunt xwta_s dc 0 ac {tian_v}" in text


def test_flat_core_unlabelled_fails(fvf, case):
    with pytest.raises(NetlistError, match=r"no net there is named s; an unlabelled net .* must label it"):
        fvf.probed(case("core_flat_numbered.spice").read_text())


def test_flat_core_extra_shunt_fails(fvf, case):
    with pytest.raises(NetlistError, match=r"4 of sg13_hv_pmos .* 85 um wide in all, the schematic has 80 um"):
        fvf.probed(case("core_flat_extra_shunt.spice").read_text())


# ------------------------------------------------------------------------------
# States and headroom
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level, differential, expected", [
    (0.4,  0.3, (0.7, 0.4)),
    (0.4, -0.3, (0.4, 0.7)),
    (1.6,  0.3, (1.6, 1.3)),
    (1.6, -0.1, (1.5, 1.6)),
    (1.0, -0.1, (0.95, 1.05)),
    (1.0,  0.0, (1.0, 1.0)),
])
def test_states_stay_in_the_range(fvf, level, differential, expected):
    assert fvf.gates(level, differential) == pytest.approx(expected)


def test_every_state_has_its_own_folder(fvf):
    names = {fvf.state_name(level, differential) for level in fvf.LEVELS for differential in fvf.DIFFERENTIALS}
    assert len(names) == len(fvf.LEVELS) * len(fvf.DIFFERENTIALS)


def test_window_pieces_of_the_schematic(fvf):
    pieces = fvf.window_pieces(cells(*LEAVES))
    assert pieces == {"follower": ["xcore.xwta.xm3", "xcore.xwta.xm4"], "shunt": ["xcore.xwta.xm5", "xcore.xwta.xm6"]}


def test_window_pieces_of_the_flat_core(fvf, case):
    pieces = fvf.window_pieces(case("core_flat.spice").read_text())
    assert pieces == {"follower": ["xcore.x3", "xcore.x12", "xcore.x6", "xcore.x9"],
                      "shunt": ["xcore.x14", "xcore.x15", "xcore.x16"]}
    lines = fvf.operating_lines(pieces["follower"])
    assert "let window_1 = @n.xcore.x12.nsg13_hv_pmos[vds] - @n.xcore.x12.nsg13_hv_pmos[vdss]" in lines


@pytest.mark.parametrize("log", ["window_piece 0 0.30\nwindow_piece 1 0.12\n",
                                 "window_piece 1 0.12\nwindow_piece 0 0.30\n"])
def test_window_is_the_least_piece(fvf, log):
    assert fvf.window(log, 2) == pytest.approx(0.12)


def test_window_with_a_piece_missing_fails(fvf):
    with pytest.raises(fvf.CutError, match="1 of 2 pieces"):
        fvf.window("window_piece 0 0.30\n", 2)
