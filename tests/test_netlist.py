# ------------------------------------------------------------------------------
# test_netlist.py : netlist reading and device finding
# ------------------------------------------------------------------------------

import pytest

from lazslew import netlist
from lazslew.netlist import NetlistError

FLAT = """* two levels
.subckt inner vdd s g
X1 s g vdd vdd sg13_hv_pmos w=10u l=0.5u ; shunt
X2 vdd g s vdd sg13_hv_pmos
+ w = 5u l=0.5u m=2
.ends inner
.subckt outer vdd vss
Xin vdd node g inner
X3 node g vss vss sg13_hv_nmos w=1u l=1u
.ends outer
"""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [("40u", 40e-6), ("4e-05", 40e-6), ("40.0u", 40e-6), ("'40u'", 40e-6),
                                         ("{40u}", 40e-6), ("1.5meg", 1.5e6), ("2", 2.0), ("3m", 3e-3)])
def test_number(word, value):
    assert netlist.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["{w*2}", "wide", ""])
def test_number_refuses_expressions(word):
    assert netlist.number(word) is None


def test_read_joins_continuations_and_keeps_lines():
    read = netlist.read(FLAT)
    inner = read.subcircuits["inner"]
    assert inner.ports == ["vdd", "s", "g"]
    second = inner.instances[1]
    assert second.nodes == ["vdd", "g", "s", "vdd"]
    assert second.values == {"w": "5u", "l": "0.5u", "m": "2"}
    assert read.lines[second.index].startswith("X2 vdd g s vdd sg13_hv_pmos")
    assert len(read.lines) == len(FLAT.splitlines())


@pytest.mark.parametrize("text, words", [
    (".subckt a x\n.subckt a y\n.ends\n.ends\n", "defined twice"),
    (".subckt a x\nX1 x y sub\n", "has no .ends"),
    (".ends a\n", "outside a subcircuit"),
    ("+ w=1u\n", "nothing to continue"),
    (".subckt a x\nX1 sub\n.ends a\n", "names no subcircuit"),
])
def test_read_refuses_broken_text(text, words):
    with pytest.raises(NetlistError, match=words):
        netlist.read(text)


# ------------------------------------------------------------------------------
# Finding
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("net, label, expected", [
    ("s", "s", True), ("S", "s", True), ("xwta_s", "s", True), ("xcore.xwta.s", "s", True), ("x1/s", "s", True),
    ("vss", "s", False), ("fp_s", "s", False), ("s1", "s", False), ("107", "s", False), ("xp", "inp", False),
])
def test_named(net, label, expected):
    assert netlist.named(net, label) is expected


def test_find_takes_drain_and_source_either_way():
    read = netlist.read(FLAT)
    found = netlist.find(read, "outer", "sg13_hv_pmos", drain="s", source="vdd")
    assert [piece.path for piece in found] == [("xin", "x1"), ("xin", "x2")]
    assert {piece.subcircuit for piece in found} == {"inner"}
    assert netlist.width(found) == pytest.approx(20e-6)


def test_find_refuses_unknown_terminal():
    with pytest.raises(NetlistError, match="not a MOS terminal"):
        netlist.find(netlist.read(FLAT), "outer", "sg13_hv_pmos", collector="s")


def test_width_refuses_an_expression():
    read = netlist.read(".subckt a vdd s\nX1 s g vdd vdd sg13_hv_pmos w={2*wf}\n.ends a\n")
    with pytest.raises(NetlistError, match="can't read w"):
        netlist.width(netlist.find(read, "a", "sg13_hv_pmos", drain="s"))


# ------------------------------------------------------------------------------
# Editing
# ------------------------------------------------------------------------------

def test_renode_keeps_parameters_and_comment():
    line = "X2 vdd g s vdd sg13_hv_pmos w = 5u l={0.5u} ; piece"
    assert netlist.renode(line, 3, "cut") == "X2 vdd g cut vdd sg13_hv_pmos w = 5u l={0.5u} ; piece"


def test_edited_adds_lines_before_ends():
    read = netlist.read(FLAT)
    text = netlist.edited(read, {}, {"inner": ["vprobe a s dc 0"]})
    lines = text.splitlines()
    assert lines[lines.index(".ends inner") - 1] == "vprobe a s dc 0"
