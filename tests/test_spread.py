import numpy as np
import pytest

from measure.records import RecordError
from measure.spread import matching, output_resistance


def test_known_sigma():
    currents = 5e-6 * (1 + 0.004 * np.array([1, -1] * 8))
    result = matching(currents)
    assert result["sigma_pct"] == pytest.approx(0.4 * np.sqrt(16 / 15), rel=1e-6)
    assert result["mean_ua"] == pytest.approx(5.0)


def test_bank_at_a_rail_is_refused():
    with pytest.raises(RecordError, match="outside 2 to 12 uA"):
        matching(np.full(16, 40e-6))
    with pytest.raises(RecordError):
        matching(np.full(16, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sink_in_either_order(order):
    low = np.full(16, 5e-6)
    high = low * (1 + np.linspace(0.01, 0.03, 16))[::order]
    result = output_resistance(low, high)
    assert result["delta_pct"] == pytest.approx(3.0)
    assert result["worst_sink"] == (15 if order == 1 else 0)


def test_falling_current_counts_as_a_change():
    low = np.full(16, 5e-6)
    high = low.copy()
    high[3] = 4.8e-6
    assert output_resistance(low, high)["delta_pct"] == pytest.approx(4.0)


def test_garbled_input_fails():
    with pytest.raises(RecordError):
        matching([5e-6])
    with pytest.raises(RecordError):
        output_resistance(np.full(16, 5e-6), np.full(15, 5e-6))
    with pytest.raises(RecordError):
        matching([5e-6, float("nan"), 5e-6])
