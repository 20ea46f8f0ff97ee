import pytest

from measure.records import RecordError
from measure.trim import CENTRE, NOMINAL, WINDOW, interpolate, linearity, pins, trim

# range settings of a part whose steps are 1.09 apart, as designed
FACTOR = {setting: 1.09 ** (setting - NOMINAL) for setting in range(8)}


def part(untrimmed, unit=49e-9, factors=FACTOR, log=None):
    """A linear DAC: (72 + code) units, scaled by the part's own offset and the range setting."""
    def read(code, setting):
        if log is not None:
            log.append((code, setting))
        return factors[setting] * untrimmed * unit * (72 + code)
    return read


def test_window_from_the_trim_rows():
    # code 0 at 3.75 uA and code 63 at 6.25 uA: unit currents of 52.08 and 46.30 nA
    assert WINDOW == pytest.approx((24.0, 36.0))
    assert CENTRE == pytest.approx(30.0)


def test_nominal_part_keeps_the_nominal_setting():
    code, setting, mean = trim(part(1.0))
    assert (code, setting) == (30, NOMINAL)
    assert mean == pytest.approx(5.0e-6, rel=0.006)


@pytest.mark.parametrize("untrimmed, expected", [(1.31, 1), (0.76, 7), (1.09, 3), (0.92, 5)])
def test_setting_whose_window_holds_the_part(untrimmed, expected):
    code, setting, mean = trim(part(untrimmed))
    assert setting == expected
    assert WINDOW[0] <= code <= WINDOW[1]
    assert mean == pytest.approx(5.0e-6, rel=0.006)


def test_walks_on_where_the_design_step_misjudges_the_part():
    # a part whose settings step by only 1.05, so the first jump falls short
    shallow = {setting: 1.05 ** (setting - NOMINAL) for setting in range(8)}
    log = []
    code, setting, _ = trim(part(0.82, factors=shallow, log=log))
    assert WINDOW[0] <= code <= WINDOW[1]
    assert setting == 7
    # it read the nominal setting, the first jump and each setting after it, two codes each
    assert [entry[1] for entry in log[:2]] == [NOMINAL, NOMINAL]
    assert {entry[1] for entry in log} >= {NOMINAL, 6, 7}


def test_pins_of_each_setting():
    assert pins(4) == {"r0": 0, "r1": 0, "r2": 1}
    assert pins(3) == {"r0": 1, "r1": 1, "r2": 0}
    assert pins(6) == {"r0": 0, "r1": 1, "r2": 1}
    with pytest.raises(RecordError):
        pins(8)


def test_verify_steps_to_the_better_neighbour():
    bowed = lambda code, setting: 3.5e-6 + 50e-9 * code + (80e-9 if code >= 30 else 0.0)
    code, setting, mean = trim(bowed)
    assert (code, setting) == (29, NOMINAL)
    assert mean == pytest.approx(3.5e-6 + 50e-9 * 29)


def test_no_setting_that_reaches_fails():
    with pytest.raises(RecordError, match="no range setting"):
        trim(lambda code, setting: 20e-6 + 49e-9 * code)


def test_dead_part_fails():
    with pytest.raises(RecordError, match="does not rise"):
        trim(lambda code, setting: 1e-12)


def test_known_linearity():
    means = [3.5e-6 + 50e-9 * code for code in range(64)]
    result = linearity(means)
    assert result["low_ua"] == pytest.approx(3.5)
    assert result["high_ua"] == pytest.approx(6.65)
    assert result["lsb_pct"] == pytest.approx(1.0)
    assert result["min_step_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("where", [10, 50])
def test_worst_steps_anywhere(where):
    means = [3.5e-6 + 50e-9 * code for code in range(64)]
    means[where] += 30e-9
    result = linearity(means)
    assert result["lsb_pct"] == pytest.approx(1.6)
    assert result["min_step_pct"] == pytest.approx(0.4)


def test_falling_step_is_negative():
    means = [3.5e-6 + 50e-9 * code for code in range(64)]
    means[32] = means[31] - 10e-9
    assert linearity(means)["min_step_pct"] == pytest.approx(-0.2)


def test_garbled_input_fails():
    with pytest.raises(RecordError):
        linearity([5e-6] * 63)
    with pytest.raises(RecordError):
        interpolate(16, 5e-6, 48, 4e-6)


def test_core_nodes_of_an_extracted_and_a_schematic_core():
    import sys
    from pathlib import Path

    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    from trim import core_nodes

    extracted = "X2 xota_f1 vg xota_tail vss sg13_lv_nmos w=10u\nX3 xfilter_ma xfilter_ld xfilter_bo vss sg13_lv_nmos\n"
    assert core_nodes(extracted) == [f"xdut.xcore.{name}" for name in
                                     ("xfilter_bo", "xfilter_ld", "xfilter_ma", "xota_f1", "xota_tail")]
    schematic = (".subckt sb_ota vdd vss inp out\nxm1 f1 inp tail vss sg13_lv_nmos w=1u l=1u\n"
                 "xr out f1 vss rppd w=1u l=2u\n.ends sb_ota\n"
                 ".subckt sb_filter vdd vss rep flt\nxc flt vss cap_cmim w=1u l=1u\nxr rep mid vss rppd w=1u\n"
                 ".ends sb_filter\n")
    assert core_nodes(schematic) == ["xdut.xcore.xota.f1", "xdut.xcore.xota.tail", "xdut.xcore.xfilter.mid"]
    with pytest.raises(RecordError):
        core_nodes(".subckt sb_ota vdd vss\n.ends\n")
