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


@pytest.mark.parametrize("final_from", ["tail", "live"])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_sink_in_either_order(order, final_from):
    time, supply = ramp()
    late = np.where(time < 0.9e-6 + 4e-6, 5.5e-6, 5e-6)
    early = np.where(time < 0.9e-6 + 1e-6, 4.5e-6, 5e-6)
    currents = [("late", late), ("early", early)][::order]
    result = startup(time, supply, currents, [5e-6, 5e-6], final_from=final_from)
    assert result["settle_us"] == pytest.approx(4.0, abs=0.02)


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


def test_live_final_counts_a_slow_tail_in_full():
    # 3% low at 1 us, decaying with 4.4 us: within 1% of the live current 4.4 ln 3 us later
    time, supply = ramp()
    current = 5e-6 * (1 - 0.03 * np.exp(-np.clip(time - 1e-6, 0, None) / 4.4e-6))
    live = startup(time, supply, [("i0", current)], [5e-6], final_from="live")
    assert live["settle_us"] == pytest.approx(0.1 + 4.4 * np.log(3), abs=0.02)
    assert live["refused_sinks"] == 0

    # the tail's own mean sits about 0.2% low, so the band about it is left earlier
    tail = startup(time, supply, [("i0", current)], [5e-6])
    assert tail["settle_us"] < live["settle_us"] - 0.5


def test_live_final_refuses_a_run_that_ends_outside_the_band():
    # 1.5% low at the end: the tail's mean would accept it, the live current does not
    time, supply = ramp()
    current = np.full_like(time, 4.925e-6)
    assert startup(time, supply, [("i0", current)], [5e-6])["settle_us"] < 1
    result = startup(time, supply, [("i0", current)], [5e-6], final_from="live")
    assert result["refused_sinks"] == 1
    assert result["settle_us"] == pytest.approx((time[-1] - 0.9e-6) * 1e6, abs=0.02)


def test_unknown_final_fails():
    time, supply = ramp()
    with pytest.raises(ValueError, match="final_from"):
        startup(time, supply, [("i0", np.full_like(time, 5e-6))], [5e-6], final_from="mean")
