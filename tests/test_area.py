import pytest

from silk_turn.area import NetlistError, area, read_subcircuits

NETLIST = """\
.subckt leaf a b vss wn=1
xn a b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd=1 ps=1
.ends leaf
.subckt top a b vss
* two leaves, one wider
x1 a b vss leaf
x2 a b vss leaf wn=3
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xr a b vss sky130_fd_pr__res_high_po_0p35 l=20
.ends top
"""


def subcircuits(tmp_path, text=NETLIST):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return read_subcircuits([path])


def test_hierarchy_with_parameters(tmp_path):
    transistors, passives = area("top", subcircuits(tmp_path))
    # gate plus both diffusions: 1 um wide and 3 um wide at 0.5 um
    assert transistors == pytest.approx((0.5 + 0.58) * 1 + (0.5 + 0.58) * 3)
    assert passives == pytest.approx(50 + 0.35 * 20)


def test_unknown_device_fails(tmp_path):
    text = NETLIST.replace("sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_generic_nd")
    with pytest.raises(NetlistError):
        area("top", subcircuits(tmp_path, text))


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError):
        area("top", subcircuits(tmp_path, NETLIST.replace(".subckt leaf", ".subckt other")))
