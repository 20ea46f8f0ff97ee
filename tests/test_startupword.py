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


def record(folder, written, final, before, settle, current, supply):
    time = np.arange(0, 13.5e-6, STEP)
    vdd = np.clip(time / 1e-6, 0, 1) * supply
    pins = np.where(time[:, None] < WRITE, levels(before, 1.0), levels(final, 1.0)) * vdd[:, None]
    sinks = np.where(time < 0.9e-6 + settle, current * 0.9, current)
    rows = np.column_stack([time, vdd, pins] + [sinks] * 16)
    np.savetxt(folder / f"startupword_{written}.txt", rows, header=" ".join(["time", "v(vdd)"] + PINS + SINKS),
               comments="")


def records(folder, final, before, held_settle=2e-6, written_settle=3e-6, current=5e-6, supply=1.2, held=None):
    """Both power-ups of a 1 us ramp: the held run carries held (default final) throughout, the written run
    carries before until the write and final after it; sinks settle the given time after 1.08 V."""
    held = final if held is None else held
    record(folder, 0, held, held, held_settle, current, supply)
    record(folder, 1, final, before, written_settle, current, supply)
    np.savetxt(folder / "startupword_op.txt", np.atleast_2d([current] * 16), header=" ".join(SINKS), comments="")


def case(monkeypatch, setting):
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


def test_both_power_ups_and_the_word(tmp_path, monkeypatch):
    case(monkeypatch, -1)
    records(tmp_path, word(28, 1), RESET_VALUE, held_settle=2e-6, written_settle=3e-6)
    result = startupword(tmp_path)
    assert result["settle_us"] == pytest.approx(2.0, abs=0.02)
    assert result["written_settle_us"] == pytest.approx(3.0, abs=0.02)
    assert (result["word_code"], result["word_setting"]) == (28, 1)
    assert BEFORE_WRITE < WRITE

    # the two figures are not swapped
    records(tmp_path, word(28, 1), RESET_VALUE, held_settle=3e-6, written_settle=2e-6)
    result = startupword(tmp_path)
    assert (result["settle_us"], result["written_settle_us"]) == pytest.approx((3.0, 2.0), abs=0.02)


def test_written_run_must_start_from_the_reset_word(tmp_path, monkeypatch):
    case(monkeypatch, -1)
    records(tmp_path, word(28, 1), word(28, 1))
    with pytest.raises(RecordError, match="startupword_1.txt: the pins carry word"):
        startupword(tmp_path)


def test_held_run_must_carry_the_word_before_the_write(tmp_path, monkeypatch):
    case(monkeypatch, -1)
    records(tmp_path, word(28, 1), RESET_VALUE)
    record(tmp_path, 0, word(28, 1), RESET_VALUE, 2e-6, 5e-6, 1.2)
    with pytest.raises(RecordError, match="startupword_0.txt: the pins carry word"):
        startupword(tmp_path)


def test_both_runs_must_end_at_one_word(tmp_path, monkeypatch):
    case(monkeypatch, -1)
    records(tmp_path, word(28, 1), RESET_VALUE, held=word(29, 1))
    with pytest.raises(RecordError, match="ends at word"):
        startupword(tmp_path)


def test_case_setting_must_be_the_pins_setting(tmp_path, monkeypatch):
    case(monkeypatch, 0)
    records(tmp_path, word(37, 0), RESET_VALUE)
    assert startupword(tmp_path)["word_code"] == 37
    records(tmp_path, word(37, 1), RESET_VALUE)
    with pytest.raises(RecordError, match="setting 1"):
        startupword(tmp_path)


def test_missing_case_or_record_fails(tmp_path, monkeypatch):
    records(tmp_path, word(28, 1), RESET_VALUE)
    monkeypatch.delenv("SIGNOFF_SETTING", raising=False)
    with pytest.raises(RecordError, match="SIGNOFF_SETTING"):
        startupword(tmp_path)
    case(monkeypatch, -1)
    (tmp_path / "startupword_1.txt").unlink()
    with pytest.raises(RecordError):
        startupword(tmp_path)
