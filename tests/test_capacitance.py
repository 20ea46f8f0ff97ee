import pytest

from measure.capacitance import capacitors, net_totals, value
from measure.records import RecordError

NETLIST = """* extracted
.subckt other col0 vss
C9 col0 vss 1p
.ends
.subckt sb_core vdd vss vg col0 col1
X0 col0 vg a vss sg13_lv_nmos w=16u l=2u
C0 col0 vss 2.5f
C1 col0 vg 0.5fF
C2 col1 vss 4e-15
C3 vg vss 0.3p
C4 col1
+ vg 1f
C5 vdd vss c=10f
.ends
"""


def test_values_with_and_without_units():
    assert value("1.5f") == pytest.approx(1.5e-15)
    assert value("0.2fF") == pytest.approx(0.2e-15)
    assert value("3e-15") == pytest.approx(3e-15)
    assert value("2p") == pytest.approx(2e-12)
    with pytest.raises(RecordError):
        value("abc")


def test_totals_per_net():
    totals = net_totals(capacitors(NETLIST, "sb_core"), ["col0", "col1", "vg"])
    # the other subcircuit's 1 pF on col0 is not counted
    assert totals["col0"] == pytest.approx(3.0e-15)
    assert totals["col1"] == pytest.approx(5.0e-15)
    assert totals["vg"] == pytest.approx(301.5e-15)


def test_keyword_value_is_read():
    assert net_totals(capacitors(NETLIST, "sb_core"), ["vdd"])["vdd"] == pytest.approx(10e-15)


def test_missing_net_and_missing_cell_fail():
    with pytest.raises(RecordError, match="col7"):
        net_totals(capacitors(NETLIST, "sb_core"), ["col7"])
    with pytest.raises(RecordError, match="no subcircuit"):
        capacitors(NETLIST, "sb_dac")


def test_garbled_capacitor_fails():
    with pytest.raises(RecordError):
        capacitors(".subckt sb_core a b\nC0 a b 1x\n.ends\n", "sb_core")
    with pytest.raises(RecordError):
        capacitors(".subckt sb_core a b\nC0 a\n.ends\n", "sb_core")
