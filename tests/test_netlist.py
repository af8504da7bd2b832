# ==============================================================================
# test_netlist.py -- include expansion and flattening of SPICE netlists
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import netlist  # noqa: E402


@pytest.mark.parametrize("text, value", [
    ("1.5p", 1.5e-12), ("10meg", 1e7), ("2u", 2e-6), ("4.0586e-16", 4.0586e-16),
    ("3uF", 3e-6), ("-1k", -1e3), ("0", 0.0), ("1M", 1e-3),
])
def test_spice_number(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p1", "1..5", "{vdd}", "pulse(0"])
def test_spice_number_garbled(text):
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number(text)


def test_expand_inlines_and_replaces(tmp_path):
    (tmp_path / "inc").mkdir()
    (tmp_path / "inc" / "a.inc").write_text("ra 1 2 1k\n.include b.inc\n")
    (tmp_path / "inc" / "b.inc").write_text("rb 2 0 2k\n")
    (tmp_path / "deck.sp").write_text("title\n.include inc/a.inc\n.include top.spice\n.end\n")
    text = netlist.expand(tmp_path / "deck.sp", {"top.spice": "xtop 1 0 cell"})
    assert text.splitlines() == ["title", "ra 1 2 1k", "rb 2 0 2k", "xtop 1 0 cell", ".end"]


def test_expand_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.inc\n")
    with pytest.raises(netlist.NetlistError, match="nowhere.inc"):
        netlist.expand(tmp_path / "deck.sp")


HIERARCHY = """title
.subckt inner a b
XM1 a g b b sky130_fd_pr__nfet_01v8 W=1 L=1 $ comment
+ ad=0.1
C1 a mid 2f
.ends inner
.subckt outer p q
X1 p q inner
X2 q p inner
.ends
Xtop n1 0 outer
Vz n1 n2 dc 0
Vs n2 0 1.8
.control
op
.endc
.end
"""


def test_flatten_maps_ports_and_names_inner_nets():
    subckts, top = netlist.parse(HIERARCHY)
    instances = {}
    leaves = {leaf.path: leaf for leaf in netlist.flatten(subckts, top, instances)}
    assert leaves["xtop.x1.xm1"].nodes == ["n1", "xtop.x1.g", "0", "0"]
    assert leaves["xtop.x2.xm1"].nodes == ["0", "xtop.x2.g", "n1", "n1"]
    assert leaves["xtop.x1.xm1"].params == {"w": "1", "l": "1", "ad": "0.1"}
    assert leaves["xtop.x2.c1"].nodes == ["0", "xtop.x2.mid"]
    assert leaves["xtop.x2.c1"].value == "2f"
    assert instances["xtop.x1"] == ("inner", {"a": "n1", "b": "0"})
    nets = netlist.Nets(list(leaves.values()))
    assert nets.find("n2") == nets.find("n1")
    assert nets.find("0") != nets.find("n1")


def test_parse_errors():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.parse(".subckt a x y\nr1 x y 1k\n")
    with pytest.raises(netlist.NetlistError, match="without .subckt"):
        netlist.parse(".ends\n")
    subckts, top = netlist.parse(".subckt a x y\nr1 x y 1k\n.ends\nx1 n1 a\n")
    with pytest.raises(netlist.NetlistError, match="1 nodes for a, which has 2 ports"):
        netlist.flatten(subckts, top)
