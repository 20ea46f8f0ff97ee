import numpy as np
import pytest

from benches.post import BEFORE_WRITE, startupword
from measure.records import RecordError
from measure.register import RESET_VALUE, pin_word, word

STEP = 10e-9
WRITE = 1.3e-6
PINS = [f"v(dt{bit})" for bit in range(6)] + [f"v(dr{bit})" for bit in range(3)]
SINKS = [f"i(vm{k})" for k in range(16)]


def levels(value, supply):
    return [supply * (value >> bit & 1) for bit in range(9)]


def records(folder, final, before, settle=2e-6, current=5e-6, supply=1.2):
    """A 1 us ramp, pins at before until the write and final after it, sinks settled settle after 1.08 V."""
    time = np.arange(0, 13.5e-6, STEP)
    vdd = np.clip(time / 1e-6, 0, 1) * supply
    pins = np.where(time[:, None] < WRITE, levels(before, 1.0), levels(final, 1.0)) * vdd[:, None]
    sinks = np.where(time < 0.9e-6 + settle, current * 0.9, current)
    rows = np.column_stack([time, vdd, pins] + [sinks] * 16)
    np.savetxt(folder / "startupword.txt", rows, header=" ".join(["time", "v(vdd)"] + PINS + SINKS), comments="")
    np.savetxt(folder / "startupword_op.txt", np.atleast_2d([current] * 16), header=" ".join(SINKS), comments="")


def case(monkeypatch, written, setting):
    monkeypatch.setenv("SIGNOFF_WRITTEN", f"{written:.1f}")
    monkeypatch.setenv("SIGNOFF_SETTING", f"{setting:.1f}")


def test_pin_word_reads_each_bit_in_order():
    assert pin_word(levels(word(28, 1), 1.2), 1.2) == word(28, 1)
    assert pin_word(levels(RESET_VALUE, 1.08), 1.08) == RESET_VALUE
    assert pin_word(levels(1, 1.2), 1.2) == 1
    assert pin_word(levels(256, 1.2), 1.2) == 256


def test_pin_word_refuses_a_level_between_the_rails_and_a_short_list():
    garbled = levels(word(28, 1), 1.2)
    garbled[3] = 0.6
    with pytest.raises(RecordError, match="pin 3"):
        pin_word(garbled, 1.2)
    with pytest.raises(RecordError):
        pin_word(levels(word(28, 1), 1.2)[:8], 1.2)


def test_written_word_settling_and_word(tmp_path, monkeypatch):
    case(monkeypatch, 1, -1)
    records(tmp_path, word(28, 1), RESET_VALUE, settle=3e-6)
    result = startupword(tmp_path)
    assert result["settle_us"] == pytest.approx(3.0, abs=0.02)
    assert (result["word_code"], result["word_setting"]) == (28, 1)
    assert BEFORE_WRITE < WRITE


def test_held_word_must_be_on_the_pins_before_the_write(tmp_path, monkeypatch):
    case(monkeypatch, 0, -1)
    records(tmp_path, word(28, 1), word(28, 1))
    assert startupword(tmp_path)["word_setting"] == 1
    records(tmp_path, word(28, 1), RESET_VALUE)
    with pytest.raises(RecordError, match="before the write"):
        startupword(tmp_path)


def test_written_case_must_start_from_the_reset_word(tmp_path, monkeypatch):
    case(monkeypatch, 1, -1)
    records(tmp_path, word(28, 1), word(28, 1))
    with pytest.raises(RecordError, match="before the write"):
        startupword(tmp_path)


def test_case_setting_must_be_the_pins_setting(tmp_path, monkeypatch):
    case(monkeypatch, 0, 0)
    records(tmp_path, word(37, 0), word(37, 0))
    assert startupword(tmp_path)["word_code"] == 37
    records(tmp_path, word(37, 1), word(37, 1))
    with pytest.raises(RecordError, match="setting 1"):
        startupword(tmp_path)


def test_missing_case_or_record_fails(tmp_path, monkeypatch):
    records(tmp_path, word(28, 1), word(28, 1))
    monkeypatch.delenv("SIGNOFF_WRITTEN", raising=False)
    monkeypatch.setenv("SIGNOFF_SETTING", "-1")
    with pytest.raises(RecordError, match="SIGNOFF_WRITTEN"):
        startupword(tmp_path)
    case(monkeypatch, 0, -1)
    (tmp_path / "startupword_op.txt").unlink()
    with pytest.raises(RecordError):
        startupword(tmp_path)
