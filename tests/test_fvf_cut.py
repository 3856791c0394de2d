# ------------------------------------------------------------------------------
# test_fvf_cut.py : where the fvf bench cuts S and the sink lines
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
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
    text, loops = fvf.probed(cells(*LEAVES))
    assert [loop.name for loop in loops] == ["S", "yp", "ym"]
    shunt, plus, minus = loops
    assert [piece.path for piece in shunt.found] == [("xwta", "xm5"), ("xwta", "xm6")]
    assert (shunt.path, shunt.net) == ("xcore.xwta", "s")
    assert netlist.width(shunt.found) == pytest.approx(80e-6)

    assert [piece.path[-1] for piece in plus.found] == ["xm13", "xm15", "xm24"]
    assert [piece.path[-1] for piece in minus.found] == ["xm23", "xm14", "xm16"]
    assert (plus.path, plus.net, minus.net) == ("xcore.xwta", "fvf_gates_p", "fvf_gates_m")
    assert netlist.width(plus.found) == pytest.approx(netlist.width(minus.found))

    wta = lines_of(text, "lazslew_wta")
    assert [line.split()[1] for line in wta if line.startswith(("XM5 ", "XM6 "))] == ["fvf_shunt", "fvf_shunt"]
    assert [line.split()[2] for line in wta if line.startswith(("XM13 ", "XM15 ", "XM24 "))] == ["fvf_gates_p"] * 3
    assert [line.split()[2] for line in wta if line.startswith(("XM14 ", "XM16 ", "XM23 "))] == ["fvf_gates_m"] * 3
    assert [line.split()[1] for line in wta if line.startswith(("XR3 ", "XR4 "))] == ["yp", "ym"]
    assert wta[-7:-1] == ["vfvfprobe fvf_shunt s dc 0 ac {tian_v}", "ifvfprobe 0 s dc 0 ac {tian_i}",
                          "vfvfprobe_p yp fvf_gates_p dc 0 ac {tian_v_p}", "ifvfprobe_p 0 fvf_gates_p dc 0 ac {tian_i_p}",
                          "vfvfprobe_m ym fvf_gates_m dc 0 ac {tian_v_m}", "ifvfprobe_m 0 fvf_gates_m dc 0 ac {tian_i_m}"]
    assert text.lower().count(".subckt lazslew_core ") == 1


def test_schematic_without_a_leaf_fails(fvf):
    with pytest.raises(NetlistError, match="lazslew_load.*list it in the bench's cell"):
        fvf.probed(cells("lazslew_bias", "lazslew_wta", "lazslew_mirror"))


# ------------------------------------------------------------------------------
# Flat core
# ------------------------------------------------------------------------------

def test_flat_core_cut(fvf, case):
    text, loops = fvf.probed(case("core_flat.spice").read_text())
    shunt, plus, minus = loops
    assert [piece.instance.name for piece in shunt.found] == ["X14", "X15", "X16"]
    assert (shunt.path, shunt.net) == ("xcore", "s")
    assert netlist.width(shunt.found) == pytest.approx(80e-6)
    assert [piece.instance.name for piece in plus.found] == ["X17", "X18", "X44"]
    assert [piece.instance.name for piece in minus.found] == ["X24", "X25", "X42", "X43"]

    core = lines_of(text, "lazslew_core")
    assert "X14 fvf_shunt gp vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0" in core
    assert "X15 vdd gp fvf_shunt vdd sg13_hv_pmos w=20u l=0.5u ng=4 pre_layout=0" in core
    assert "X16 fvf_shunt gm vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4 m=2 pre_layout=0" in core
    assert "X17 xp fvf_gates_p vss vss sg13_hv_nmos w=2.1u l=0.5u ng=1 pre_layout=0" in core
    assert "X43 vss fvf_gates_m 111 vss sg13_hv_nmos w=0.5u l=1u ng=1 pre_layout=0" in core
    assert "X45 yp xp vss rppd w=0.5u l=547u b=0" in core
    assert core[-7:-5] == ["vfvfprobe fvf_shunt s dc 0 ac {tian_v}", "ifvfprobe 0 s dc 0 ac {tian_i}"]
    assert core[-5:-3] == ["vfvfprobe_p yp fvf_gates_p dc 0 ac {tian_v_p}", "ifvfprobe_p 0 fvf_gates_p dc 0 ac {tian_i_p}"]
    assert text.lower().count(".subckt lazslew_core ") == 1
    assert "X1 a inp s s sg13_hv_pmos" in text


def test_flat_core_with_schematic_names(fvf, case):
    text, loops = fvf.probed(case("core_flat_prefixed.spice").read_text())
    assert [len(loop.found) for loop in loops] == [3, 3, 4]
    assert (loops[0].path, loops[0].net) == ("xcore", "xwta_s")
    assert "vfvfprobe fvf_shunt xwta_s dc 0 ac {tian_v}" in text
    assert "vfvfprobe_m xwta_ym fvf_gates_m dc 0 ac {tian_v_m}" in text


def test_flat_core_unlabelled_fails(fvf, case):
    with pytest.raises(NetlistError, match=r"no net there is named s; an unlabelled net .* must label it"):
        fvf.probed(case("core_flat_numbered.spice").read_text())


def test_flat_core_extra_shunt_fails(fvf, case):
    with pytest.raises(NetlistError, match=r"4 of sg13_hv_pmos .* 85 um wide in all, the schematic has 80 um"):
        fvf.probed(case("core_flat_extra_shunt.spice").read_text())


def test_flat_core_without_sink_line_fails(fvf, case):
    with pytest.raises(NetlistError, match=r"no sg13_hv_nmos with gate on yp .* no net there is named yp"):
        fvf.probed(case("core_flat_no_sink_line.spice").read_text())


def test_flat_core_extra_sink_gate_fails(fvf, case):
    with pytest.raises(NetlistError, match=r"5 of sg13_hv_nmos with gate on ym .* 4.6 um wide in all, "
                                          r"the schematic has 4.1 um"):
        fvf.probed(case("core_flat_extra_sink.spice").read_text())


def test_probe_net_taken_fails(fvf, case):
    text = case("core_flat.spice").read_text().replace("X46 ym xm", "X46 fvf_gates_m xm")
    with pytest.raises(fvf.CutError, match="already has a net named fvf_gates_m"):
        fvf.probed(text)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_runs_each_probe_with_the_others_off(fvf):
    _, loops = fvf.probed(cells(*LEAVES))
    text = fvf.deck("header.spice", "probed.spice", 1.0, 0.0, loops, loops)
    assert ".param tian_v=0 tian_i=0 tian_v_p=0 tian_i_p=0 tian_v_m=0 tian_i_m=0" in text
    assert text.count("ac dec 40 1k 10g") == 6
    assert "let probe_v = v(xcore.xwta.fvf_gates_p)" in text
    assert "let probe_i = i(v.xcore.xwta.vfvfprobe_m)" in text
    runs = text[text.index("alterparam tian_v_p=1"):text.index("alterparam tian_v_m=1")]
    assert runs.split("\n")[:2] == ["alterparam tian_v_p=1", "alterparam tian_i_p=0"]
    assert "wrdata yp_current_run.txt" in runs and "alterparam tian_i_p=0" in runs.split("\n")[-2:]


def test_deck_at_s_alone_keeps_every_probe_defined(fvf):
    _, loops = fvf.probed(cells(*LEAVES))
    text = fvf.deck("header.spice", "probed.spice", 1.0, 0.1, loops, loops[:1])
    assert ".param tian_v=0 tian_i=0 tian_v_p=0 tian_i_p=0 tian_v_m=0 tian_i_m=0" in text
    assert text.count("ac dec 40 1k 10g") == 2 and "fvf_gates" not in text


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
    assert pieces == {"follower": ("sg13_hv_pmos", ["xcore.xwta.xm3", "xcore.xwta.xm4"]),
                      "shunt": ("sg13_hv_pmos", ["xcore.xwta.xm5", "xcore.xwta.xm6"]),
                      "sink": ("sg13_hv_nmos", ["xcore.xwta.xm13", "xcore.xwta.xm14"])}


def test_window_pieces_of_the_flat_core(fvf, case):
    pieces = fvf.window_pieces(case("core_flat.spice").read_text())
    assert pieces == {"follower": ("sg13_hv_pmos", ["xcore.x3", "xcore.x12", "xcore.x6", "xcore.x9"]),
                      "shunt": ("sg13_hv_pmos", ["xcore.x14", "xcore.x15", "xcore.x16"]),
                      "sink": ("sg13_hv_nmos", ["xcore.x17", "xcore.x24"])}
    lines = fvf.operating_lines({kind: pieces[kind] for kind in ("follower", "sink")})
    assert lines.startswith("op\n")
    assert "let window_follower_1 = @n.xcore.x12.nsg13_hv_pmos[vds] - @n.xcore.x12.nsg13_hv_pmos[vdss]" in lines
    assert "let window_sink_1 = @n.xcore.x24.nsg13_hv_nmos[vds] - @n.xcore.x24.nsg13_hv_nmos[vdss]" in lines
    assert "echo window_piece sink 1 $&window_sink_1" in lines


@pytest.mark.parametrize("log", ["window_piece sink 0 0.30\nwindow_piece sink 1 0.12\nwindow_piece follower 0 0.05\n",
                                 "window_piece sink 1 0.12\nwindow_piece follower 0 0.05\nwindow_piece sink 0 0.30\n"])
def test_window_is_the_least_piece_of_its_kind(fvf, log):
    assert fvf.window(log, "sink", 2) == pytest.approx(0.12)


def test_window_with_a_piece_missing_fails(fvf):
    with pytest.raises(fvf.CutError, match="sink window of 1 of 2 pieces"):
        fvf.window("window_piece sink 0 0.30\nwindow_piece follower 1 0.30\n", "sink", 2)


def test_sink_lines_opened_in_every_balanced_state(fvf):
    assert fvf.WINDOW_AT["sink"] == fvf.LEVELS
    assert fvf.INNER_DIFFERENTIALS == (0.0,)


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def two_poles(frequency, gain, pole, sign=1):
    return sign * gain / (1 + 1j * frequency / pole) / (1 + 1j * frequency / (100 * pole))


def test_margin_of_a_two_pole_loop(fvf):
    frequency = np.logspace(3, 10, 281)
    margin, crossing = fvf.phase_margin(frequency, two_poles(frequency, 100, 1e5))
    assert crossing == pytest.approx(7.86e6, rel=0.01)
    assert margin == pytest.approx(52.6, abs=0.3)


def test_margin_of_a_positive_return_fails(fvf):
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(fvf.CutError, match="opened circuit is unstable"):
        fvf.phase_margin(frequency, two_poles(frequency, 40, 1e5, sign=-1))


def test_margin_below_unity_fails(fvf):
    frequency = np.logspace(3, 10, 281)
    with pytest.raises(fvf.CutError, match="probe is not in the loop"):
        fvf.phase_margin(frequency, two_poles(frequency, 0.5, 1e5))
