import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop import loop_gain, low_frequency_gain_db, phase_margin, worst_margin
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


def test_worst_margin_in_both_orders():
    margins = {("vgs", 0): {"pm_deg": 62.0, "ugf_mhz": 0.5}, ("amp", 7): {"pm_deg": 48.5, "ugf_mhz": 2.0},
               ("amp", 3): {"pm_deg": 51.0, "ugf_mhz": 2.1}}
    for order in (list(margins.items()), list(margins.items())[::-1]):
        key, result = worst_margin(dict(order))
        assert key == ("amp", 7) and result["pm_deg"] == 48.5


@pytest.mark.parametrize("margins", [{}, {("vgs", 0): {"ugf_mhz": 1.0}}, {("vgs", 0): {"pm_deg": float("nan")}},
                                     {("vgs", 0): None}, {("vgs", 0): {"pm_deg": "60"}}])
def test_worst_margin_garbled_fails(margins):
    with pytest.raises(RecordError):
        worst_margin(margins)


def test_low_frequency_gain_ignores_sign():
    assert low_frequency_gain_db(FREQUENCY, two_pole(a0=3.162, p1=1e5)) == pytest.approx(10.0, abs=0.01)
    assert low_frequency_gain_db(FREQUENCY, -two_pole(a0=3.162, p1=1e5)) == pytest.approx(10.0, abs=0.01)
    assert low_frequency_gain_db(FREQUENCY, two_pole(a0=0.5, p1=1e5)) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("frequency, gain", [(FREQUENCY[::-1], two_pole()), (FREQUENCY[:2], two_pole()[:2]),
                                             (FREQUENCY, np.full(FREQUENCY.size, np.nan)), (FREQUENCY, two_pole()[:10])])
def test_low_frequency_gain_garbled_fails(frequency, gain):
    with pytest.raises(RecordError):
        low_frequency_gain_db(frequency, gain)
