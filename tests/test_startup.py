import numpy as np
import pytest

from measure.records import RecordError
from measure.startup import startup

STEP = 10e-9


def ramp(end=13e-6, rise=1e-6):
    time = np.arange(0, end, STEP)
    return time, np.clip(time / rise, 0, 1) * 1.2


def test_in_band_before_the_crossing_gives_zero():
    time, supply = ramp()
    current = np.where(time > 0.5e-6, 5e-6, 0.0)
    result = startup(time, supply, [("i0", current)], [5e-6])
    assert result["settle_us"] == 0.0
    assert result["refused_sinks"] == 0


def test_out_of_band_until_three_us_after_the_crossing():
    time, supply = ramp()
    current = np.where(time < 0.9e-6 + 3e-6, 5.5e-6, 5e-6)
    assert startup(time, supply, [("i0", current)], [5e-6])["settle_us"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sink_in_either_order(order):
    time, supply = ramp()
    late = np.where(time < 0.9e-6 + 4e-6, 5.5e-6, 5e-6)
    early = np.where(time < 0.9e-6 + 1e-6, 4.5e-6, 5e-6)
    currents = [("late", late), ("early", early)][::order]
    assert startup(time, supply, currents, [5e-6, 5e-6])["settle_us"] == pytest.approx(4.0, abs=0.02)


def test_run_cut_off_before_ten_us_past_the_ramp_fails():
    time, supply = ramp(end=8e-6)
    with pytest.raises(RecordError, match="short of 10 us"):
        startup(time, supply, [("i0", np.full_like(time, 5e-6))], [5e-6])


def test_reference_that_never_starts_is_refused():
    time, supply = ramp()
    leakage = np.full_like(time, 20e-9)
    result = startup(time, supply, [("i0", leakage)], [5e-6])
    # counted as settling over the whole record after the 1.08 V crossing at 0.9 us
    assert result["refused_sinks"] == 1
    assert result["settle_us"] == pytest.approx((time[-1] - 0.9e-6) * 1e6, abs=0.02)


def test_final_current_away_from_the_operating_point_is_refused():
    time, supply = ramp()
    result = startup(time, supply, [("i0", np.full_like(time, 4e-6))], [5e-6])
    assert result["refused_sinks"] == 1
    assert result["settle_us"] > 10


def test_dead_operating_point_fails():
    time, supply = ramp()
    with pytest.raises(RecordError, match="live state"):
        startup(time, supply, [("i0", np.full_like(time, 5e-6))], [0.0])


def test_supply_that_never_reaches_the_crossing_fails():
    time, supply = ramp()
    with pytest.raises(RecordError, match="1.08 V"):
        startup(time, supply * 0.8, [("i0", np.full_like(time, 5e-6))], [5e-6])
