from pathlib import Path

import pytest

from benches.refloop import BREAKS
from measure.netlist import NetlistError, logical_lines, open_loop, subcircuit

CELL = """* two stages
.subckt pair vdd vss in out
xfirst mid in vss vss sg13_lv_nmos w=1u
+ l=2u
* a comment
xsecond out mid vss vss sg13_lv_nmos w=1u l=2u ; inline
xload vdd mid vss rppd w=1u l=10u
.ends pair
.subckt other a b
xr a b b rppd w=1u l=1u
.ends
"""


def test_continuations_and_comments():
    lines = logical_lines(CELL)
    assert lines[1] == "xfirst mid in vss vss sg13_lv_nmos w=1u l=2u"
    assert lines[2] == "xsecond out mid vss vss sg13_lv_nmos w=1u l=2u"
    assert subcircuit(CELL, "OTHER")[0] == ".subckt other a b"


def test_open_moves_one_terminal():
    text = open_loop(CELL, "pair", "xsecond", 1, "mid", "pair_open").splitlines()
    assert text[0] == ".subckt pair_open vdd vss in out mid mid_open"
    assert text[1] == "xfirst mid in vss vss sg13_lv_nmos w=1u l=2u"
    assert text[2] == "xsecond out mid_open vss vss sg13_lv_nmos w=1u l=2u"
    assert text[3] == "xload vdd mid vss rppd w=1u l=10u"
    assert text[-1] == ".ends pair"


def test_open_the_drain_of_the_first_stage():
    text = open_loop(CELL, "pair", "xfirst", 0, "mid", "pair_open")
    assert "xfirst mid_open in vss vss" in text
    assert sum(line.split()[1:5].count("mid") for line in text.splitlines()[1:-1]) == 2


def test_reference_cell_opens_at_each_break():
    cell = (Path(__file__).resolve().parent.parent / "cells" / "sb_ref.spice").read_text()
    for loop, (device, terminal, net, _) in BREAKS.items():
        text = open_loop(cell, "sb_ref", device, terminal, net, f"sb_ref_{loop}")
        moved = [line for line in text.splitlines()[1:] if f"{net}_open" in line.split()[1:]]
        assert len(moved) == 1 and moved[0].split()[0] == device


@pytest.mark.parametrize("device, terminal, net", [
    ("xsecond", 0, "mid"),     # that terminal is on out
    ("xsecond", 4, "mid"),     # the model name is no terminal
    ("xmissing", 0, "mid"),
    ("xfirst", 0, "nowhere"),
    ("xfirst", 0, "in"),       # a port cannot be opened
])
def test_wrong_break_fails(device, terminal, net):
    with pytest.raises(NetlistError):
        open_loop(CELL, "pair", device, terminal, net, "pair_open")


@pytest.mark.parametrize("text", [
    CELL.replace(".ends pair\n", ""),
    CELL + CELL,
    "+ xfirst mid in vss vss sg13_lv_nmos\n" + CELL,
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        open_loop(text, "pair", "xsecond", 1, "mid", "pair_open")
