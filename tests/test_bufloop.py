import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from bufloop import flat_core, opened_core  # noqa: E402
from measure.netlist import NetlistError  # noqa: E402

# a drawn core as extraction writes it: one finger of xb2 with drain and source swapped
EXTRACTED = """.subckt sb_core vdd vss nbias rep out vg
X1 xfilter_btail xfilter_bo xfilter_bo vdd sg13_lv_pmos w=10u l=2u
X2 xfilter_bo xfilter_bo xfilter_btail vdd sg13_lv_pmos w=10u l=2u
X3 flt xfilter_pre xfilter_bo vss sg13_lv_nmos w=4u l=0.5u
X4 xfilter_pre xfilter_slow vdd vdd sg13_lv_pmos w=2u l=0.5u
X5 xfilter_pre xfilter_slow vss vss sg13_lv_nmos w=1u l=0.5u
X6 xfilter_preb xfilter_pre vdd vdd sg13_lv_pmos w=2u l=0.5u
X7 xfilter_preb xfilter_pre vss vss sg13_lv_nmos w=1u l=0.5u
X8 xfilter_pre2 xfilter_preb vdd vdd sg13_lv_pmos w=2u l=0.5u
X9 vss xfilter_preb xfilter_pre2 vss sg13_lv_nmos w=1u l=0.5u
X10 xfilter_pg xfilter_pre2 xfilter_tsrc vss sg13_lv_nmos w=4u l=0.5u
.ends
"""

SCHEMATIC = """.subckt sb_filter vdd vss nbias rep flt
xb2 bo bo btail vdd sg13_lv_pmos w=80u l=2u ng=8
xo bo pre flt vss sg13_lv_nmos w=4u l=0.5u
xp2 pre slow vdd vdd sg13_lv_pmos w=2u l=0.5u
xn2 pre slow vss vss sg13_lv_nmos w=1u l=0.5u
xp3 preb pre vdd vdd sg13_lv_pmos w=2u l=0.5u
xn3 preb pre vss vss sg13_lv_nmos w=1u l=0.5u
xp3b pre2 preb vdd vdd sg13_lv_pmos w=2u l=0.5u
xn3b pre2 preb vss vss sg13_lv_nmos w=1u l=0.5u
xr1 rep r12 vss rppd w=1u l=120u b=0
.ends sb_filter
.subckt sb_core vdd vss nbias rep out vg
xfilter vdd vss nbias rep flt sb_filter
xota vdd vss nbias flt vg out sb_ota
.ends sb_core
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}


def test_extracted_core_is_opened_at_every_finger_and_the_switch():
    text, ports = opened_core(EXTRACTED)
    found = devices(text)
    assert found["X1"][2] == "xfilter_bo_open" and found["X2"][2] == "xfilter_bo_open"
    assert found["X1"][3] == "xfilter_bo" and found["X2"][1] == "xfilter_bo"
    assert found["X3"][3] == "xfilter_bo_open" and found["X3"][1] == "flt"
    assert not {"X4", "X5", "X6", "X7", "X8", "X9"} & set(found)
    assert "X10" in found
    assert ports[-5:] == ["xfilter_bo", "xfilter_bo_open", "xfilter_pre", "xfilter_pre2", "xfilter_preb"]


def test_schematic_filter_is_flattened_as_extraction_names_it():
    lines = flat_core(SCHEMATIC)
    assert "xfilter_xr1 rep xfilter_r12 vss rppd w=1u l=120u b=0" in lines
    assert not any(line.startswith("xfilter ") for line in lines)
    text, _ = opened_core(SCHEMATIC)
    assert "xfilter_xb2 xfilter_bo xfilter_bo_open xfilter_btail vdd" in text
    assert "xfilter_xo xfilter_bo_open xfilter_pre flt vss" in text


def test_a_core_without_the_buffer_is_refused():
    with pytest.raises(NetlistError):
        opened_core(EXTRACTED.replace("X3 flt xfilter_pre", "X3 flt xfilter_preb"))
    with pytest.raises(NetlistError):
        opened_core(EXTRACTED.replace("xfilter_btail", "other"))
    with pytest.raises(NetlistError):
        opened_core(EXTRACTED.replace("X5 xfilter_pre xfilter_slow vss", "X5 xfilter_other xfilter_slow vss"))
