"""Tests of the wiring capacitance report."""

import pytest

from nephos import parasitics

NETLIST = """* extracted
.subckt csa_core in xa xf out vss
X0 xf net_1 vss sky130_fd_pr__res_high_po_0p35 l=200
X1 net_1 in vss sky130_fd_pr__res_high_po_0p35 l=200
X2 out pz vss sky130_fd_pr__res_high_po_0p69 l=30.73
C0 in vss 2e-15
C1 in xf 1f
C2 net_1 vss 0.5f
C3 xa vss 0.02p
C4 fold vss 3e-15
.ends
"""


def test_report_counts_coupling_on_both_nets():
    figures, nodes = parasitics.report(NETLIST)
    assert nodes == 1
    assert figures["in"] == pytest.approx(3.0)
    assert figures["x"] == pytest.approx(21.0)
    assert figures["fold"] == pytest.approx(3.0)
    assert figures["rf line"] == pytest.approx(0.5)
    assert figures["foldd"] == 0.0


def test_report_fails_on_a_garbled_value():
    with pytest.raises(parasitics.ParasiticError, match="unreadable"):
        parasitics.report(NETLIST.replace("0.02p", "twenty"))


def test_report_fails_without_a_line_or_a_subcircuit():
    with pytest.raises(parasitics.ParasiticError, match="Rf line"):
        parasitics.report(NETLIST.replace("_0p35", "_0p69"))
    with pytest.raises(parasitics.ParasiticError, match="no subcircuit"):
        parasitics.report("C0 in vss 1f\n")


def test_main_fails_on_a_missing_file(tmp_path):
    assert parasitics.main([str(tmp_path / "none.spice")]) == 1
