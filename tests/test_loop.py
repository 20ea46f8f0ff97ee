import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop import loop_gain, phase_margin
from measure.records import RecordError

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(a0=1e4, p1=100.0, p2=1.5e6):
    s = 1j * FREQUENCY
    return a0 / ((1 + s / p1) * (1 + s / p2))


def exact_margin(a0=1e4, p1=100.0, p2=1.5e6):
    magnitude = lambda f: a0 / np.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2)) - 1
    crossing = brentq(magnitude, 1e3, 1e9)
    return 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2)), crossing


def test_two_pole_margin():
    expected, crossing = exact_margin()
    result = phase_margin(FREQUENCY, two_pole())
    assert result["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert result["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert 50 < expected < 70


def test_tian_recovers_the_loop_gain():
    s = 1j * FREQUENCY
    gain = 1e3 / (1 + s / 1e3)
    output = 1e4 * (1 + s / 1e7)
    load = 1 / (s * 20e-12 + 1e-7)
    tv = gain + output / load
    ti = (1 + gain) * load / output
    assert np.allclose(loop_gain(tv, ti), gain * load / (output + load), rtol=1e-9)


def test_positive_feedback_is_refused():
    with pytest.raises(RecordError, match="not negative feedback"):
        phase_margin(FREQUENCY, -two_pole())


def test_no_crossing_fails():
    with pytest.raises(RecordError):
        phase_margin(FREQUENCY[:100], two_pole()[:100])


def test_garbled_sweep_fails():
    with pytest.raises(RecordError):
        phase_margin(FREQUENCY[::-1], two_pole()[::-1])
