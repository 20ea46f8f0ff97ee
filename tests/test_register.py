import numpy as np
import pytest

from measure.records import RecordError
from measure.register import RESET_VALUE, Step, compare, expected_states, sink_current, split, word

PARAMETERS = {"iu27": 50e-9, "tc1": 0.0, "tc2": 0.0, "vrep": 0.5, "rout": 4e6, "i0": 5e-6}
PARAMETERS |= {f"k{setting}": 1.088 ** (setting - 4) for setting in range(8)}


def test_reset_word_is_code_32_in_setting_4():
    assert RESET_VALUE == 0b100_100000
    assert split(RESET_VALUE) == (32, 4)
    assert word(40, 5) == 0b101_101000


def test_sink_current_known_answer():
    # (72 + 32) units of 50 nA at setting 4, column at the replica voltage
    assert sink_current(32, 4, PARAMETERS, 0.5, 27.0) == pytest.approx(5.2e-6)
    # 0.4 V above the replica over 4 Mohm at 5 uA is 2% more
    assert sink_current(32, 4, PARAMETERS, 0.9, 27.0) == pytest.approx(5.2e-6 * 1.02)
    assert sink_current(40, 5, PARAMETERS, 0.5, 27.0) == pytest.approx(112 * 50e-9 * 1.088)


def test_states_follow_reset_and_write_enable():
    steps = [Step("write before reset", d=5, we=True), Step("reset", d=7, we=True, reset=True),
             Step("we low", d=9), Step("write", d=9, we=True), Step("no clock", d=11, we=True, clock=False)]
    assert expected_states(steps) == [5, RESET_VALUE, RESET_VALUE, 9, 9]
    assert expected_states([Step("we low", d=3), Step("reset", reset=True)]) == [None, RESET_VALUE]


def record(steps, parameters, reverse=False):
    """A stepwise record of the sink current at each step's state, with the code bits reversed if asked."""
    times = np.arange(len(steps)) * 200e-9 + 190e-9
    record_time = np.ravel([(index * 200e-9 + 1e-9, (index + 1) * 200e-9) for index in range(len(steps))])
    values = []
    for state in expected_states(steps):
        code, setting = split(state if state is not None else 0)
        if reverse:
            code = int(f"{code:06b}"[::-1], 2)
        values += [sink_current(code, setting, parameters, 0.675, 27.0)] * 2
    return times, record_time, np.array(values)


STEPS = [Step("reset", reset=True), Step("code 40 in setting 5", d=word(40, 5), we=True),
         Step("we low", d=word(3, 1)), Step("code 1 in setting 0", d=word(1, 0), we=True)]


def test_clean_record_passes():
    times, record_time, current = record(STEPS, PARAMETERS)
    assert compare(STEPS, times, record_time, current, PARAMETERS, 0.675, 27.0) == (4, [])


def test_reversed_code_bits_fail_every_asymmetric_code():
    times, record_time, current = record(STEPS, PARAMETERS, reverse=True)
    checks, failures = compare(STEPS, times, record_time, current, PARAMETERS, 0.675, 27.0)
    # code 32 reads 1, 40 reads 5 and 1 reads 32; every check fails
    assert checks == 4 and len(failures) == 4


def test_one_lsb_off_fails_and_rounding_passes():
    times, record_time, current = record(STEPS, PARAMETERS)
    assert compare(STEPS, times, record_time, current * (1 + 2e-5), PARAMETERS, 0.675, 27.0)[1] == []
    low = current.copy()
    low[2:4] *= 104 / 105
    assert len(compare(STEPS, times, record_time, low, PARAMETERS, 0.675, 27.0)[1]) == 1


def test_short_or_broken_record_is_refused():
    times, record_time, current = record(STEPS, PARAMETERS)
    with pytest.raises(RecordError):
        compare(STEPS, times, record_time[:3], current[:3], PARAMETERS, 0.675, 27.0)
    with pytest.raises(RecordError):
        compare(STEPS, times[:2], record_time, current, PARAMETERS, 0.675, 27.0)
    with pytest.raises(RecordError):
        compare(STEPS, times, record_time[::-1], current, PARAMETERS, 0.675, 27.0)
    with pytest.raises(RecordError):
        compare([Step("we low before any reset", d=1)], [190e-9], [0, 1e-6], [1e-6, 1e-6], PARAMETERS, 0.675, 27.0)
