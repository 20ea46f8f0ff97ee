import numpy as np
import pytest
from scipy.optimize import brentq

from benches.post import DAC_LOOP_CASES, dacloop
from measure.loop import phase_margin
from measure.records import RecordError

FREQUENCY = np.logspace(0, 9, 541)


def two_pole(p2, a0=300.0, p1=2e3):
    s = 1j * FREQUENCY
    return a0 / ((1 + s / p1) * (1 + s / p2))


def exact_margin(p2, a0=300.0, p1=2e3):
    magnitude = lambda f: a0 / np.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) - 1
    crossing = brentq(magnitude, 1e3, 1e9)
    return 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2))


def write_case(folder, setting, code, p2, current=5e-6):
    """Records of both injections for a follower of finite output impedance into the line's load,
    whose loop gain is the two-pole gain times the divider load / (output + load)."""
    s = 1j * FREQUENCY
    gain = two_pole(p2) * (1 + 4e3 / 1e5)
    output = 4e3 * (1 + s / 1e8)
    load = 1e5 / (1 + s * 1e5 * 30e-12)
    tv = gain + output / load
    ti = (1 + gain) * load / output
    through = -ti / (1 + ti)
    tag = f"dacloop_s{setting}_c{code}"
    rows = np.column_stack([FREQUENCY, -tv.real, -tv.imag, np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY)])
    np.savetxt(folder / f"{tag}_voltage.txt", rows, header="frequency va_re va_im vb_re vb_im", comments="")
    rows = np.column_stack([FREQUENCY, through.real, through.imag])
    np.savetxt(folder / f"{tag}_current.txt", rows, header="frequency i_re i_im", comments="")
    (folder / f"{tag}_op.txt").write_text(f"i-sweep i(vdacout)\n0 {current}\n")
    return gain * load / (output + load)


POLES = {(4, 32): 3e5, (0, 32): 2e5, (7, 32): 5e5}


@pytest.fixture
def records(tmp_path):
    gains = {case: write_case(tmp_path, *case, POLES[case]) for case in DAC_LOOP_CASES}
    return tmp_path, gains


def test_known_margin(records):
    folder, gains = records
    result = dacloop(folder)
    assert (result["pm_setting"], result["pm_code"]) == (0, 32)
    assert result["pm_deg"] == pytest.approx(phase_margin(FREQUENCY, gains[(0, 32)])["pm_deg"], abs=0.2)
    # the follower's output against the line's load adds about two degrees of lag to the bare two poles
    assert result["pm_deg"] == pytest.approx(exact_margin(2e5) - 2.1, abs=0.5)
    assert result["pm_s7_c32_deg"] > result["pm_s4_c32_deg"] > result["pm_deg"]
    assert 30 < result["pm_deg"] < 70


def test_worst_in_both_orders(records):
    folder, _ = records
    forward = dacloop(folder, DAC_LOOP_CASES)
    backward = dacloop(folder, DAC_LOOP_CASES[::-1])
    assert forward["pm_deg"] == backward["pm_deg"]
    assert (backward["pm_setting"], backward["pm_code"]) == (0, 32)


def test_swapped_injection_sides_change_the_figure(records):
    folder, _ = records
    good = dacloop(folder)["pm_deg"]
    record = folder / "dacloop_s0_c32_voltage.txt"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(["frequency vb_re vb_im va_re va_im"] + lines[1:]) + "\n")
    try:
        moved = dacloop(folder)["pm_deg"]
    except RecordError:
        return
    assert abs(moved - good) > 5


def test_missing_case_fails(records):
    folder, _ = records
    (folder / "dacloop_s7_c32_current.txt").unlink()
    with pytest.raises(RecordError):
        dacloop(folder)


@pytest.mark.parametrize("current", [1e-9, 40e-6])
def test_dead_or_stuck_dac_fails(records, current):
    folder, _ = records
    (folder / "dacloop_s7_c32_op.txt").write_text(f"i-sweep i(vdacout)\n0 {current}\n")
    with pytest.raises(RecordError, match="not running"):
        dacloop(folder)


def test_garbled_record_fails(records):
    folder, _ = records
    (folder / "dacloop_s4_c32_voltage.txt").write_text("frequency va_re va_im vb_re vb_im\n1 2 3\n")
    with pytest.raises(RecordError):
        dacloop(folder)
