import numpy as np
import pytest

from benches.register import PINS, WINDOW, bank_mean, expected_ratio, pin_word
from measure.records import RecordError
from measure.register import word


def test_expected_ratio_known_answer():
    assert expected_ratio() == pytest.approx(112 / 104 * 1.088 ** 2)
    assert expected_ratio(40, 5) == pytest.approx(1.17169, rel=1e-5)
    # a reversed code order writes 5 for 40, about 31% low
    assert expected_ratio(5, 6) / expected_ratio() == pytest.approx(77 / 112)


def test_bank_mean_and_drift_of_a_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    currents = [(f"i(vm{k})", 5e-6 + 1e-7 * k + 1e-3 * time) for k in range(16)]
    mean, drift = bank_mean(time, currents, 1e-6)
    assert mean == pytest.approx(5.75e-6 + 1e-3 * (1e-6 - WINDOW / 2), rel=1e-6)
    # the second half of the window sits 100 ns of ramp above the first
    assert drift == pytest.approx(1e-3 * 100e-9 / mean, rel=1e-3)
    with pytest.raises(RecordError):
        bank_mean(time[:5], [(name, values[:5]) for name, values in currents], 1e-6)


@pytest.mark.parametrize("level", [0.0, 40e-6])
def test_bank_mean_of_a_dead_macro_is_refused(level):
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(RecordError):
        bank_mean(time, [(f"i(vm{k})", np.full(time.size, level)) for k in range(16)], 1e-6)


def table_for(value, supply=1.2, middle=None):
    time = np.array([0.0, 1e-6])
    table = {"time": time}
    for bit, pin in enumerate(PINS):
        level = supply * (value >> bit & 1)
        table[f"v({pin})"] = np.full(2, middle if pin == "t3" and middle is not None else level)
    return table


@pytest.mark.parametrize("code, setting", [(32, 4), (40, 6), (5, 3), (63, 0)])
def test_pin_word_reads_code_and_setting(code, setting):
    assert pin_word(table_for(word(code, setting)), 0.5e-6, 1.2) == word(code, setting)


def test_pin_at_mid_supply_is_refused():
    with pytest.raises(RecordError):
        pin_word(table_for(word(40, 6), middle=0.55), 0.5e-6, 1.2)


@pytest.mark.parametrize("reset_mean", [0.0, 40e-6])
def test_dead_reset_reading_is_refused(reset_mean):
    from benches.register import figures, times

    time = np.linspace(0, times()["stop"], 101)
    table = {"time": time} | {f"i(vm{k})": np.full(time.size, 5e-6) for k in range(16)}
    with pytest.raises(RecordError, match="reset code"):
        figures(table, 1.2, reset_mean)


def test_register_that_does_not_reset_is_refused():
    from benches.register import figures, times

    time = np.linspace(0, times()["stop"], 20001)
    table = {"time": time} | {f"i(vm{k})": np.full(time.size, 5e-6) for k in range(16)}
    table |= {f"v({pin})": np.zeros(time.size) for pin in PINS}
    with pytest.raises(RecordError, match="after reset"):
        figures(table, 1.2, 5e-6)
