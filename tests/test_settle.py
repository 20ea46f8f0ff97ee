import numpy as np
import pytest

from measure.records import RecordError, read_table
from measure.settle import recovery

STEP = 0.25e-9
EDGE = 2e-9


def selects(time, edges, first="A"):
    """Row selects that swap at each edge with 2 ns ramps, and the time each crosses half swing."""
    a = np.zeros_like(time)
    b = np.zeros_like(time)
    row = first
    levels = []
    for start, stop in zip([0.0] + edges, edges + [time[-1] + 1]):
        levels.append((start, stop, row))
        row = "B" if row == "A" else "A"
    for start, stop, row in levels:
        rise = np.clip((time - start) / EDGE, 0, 1) if start > 0 else np.ones_like(time)
        fall = np.clip((time - stop) / EDGE, 0, 1)
        shape = np.clip(rise - fall, 0, 1)
        if row == "A":
            a = np.maximum(a, shape)
        else:
            b = np.maximum(b, shape)
    return 3.3 * a, 3.3 * b


def response(time, edges, first, tau_fall, tau_rise, size_fall=0.05, size_rise=-0.03, final=5e-6):
    """A sink current that jumps where each edge begins and relaxes exponentially."""
    current = np.full_like(time, final)
    row = first
    for edge in edges:
        row = "B" if row == "A" else "A"
        tau, size = (tau_fall, size_fall) if row == "B" else (tau_rise, size_rise)
        after = time >= edge
        current[after] = final * (1 + size * np.exp(-(time[after] - edge) / tau))
    return current


@pytest.fixture
def record():
    time = np.arange(0, 1.5e-6, STEP)
    edges = [0.5e-6, 1.0e-6]
    a, b = selects(time, edges)
    return time, a, b, edges


def test_known_settling_both_directions(record):
    time, a, b, edges = record
    current = response(time, edges, "A", tau_fall=20e-9, tau_rise=10e-9)
    result = recovery(time, a, b, [("i0", current)])
    assert result["settle_fall_ns"] == pytest.approx(20 * np.log(5), abs=0.5)
    assert result["settle_rise_ns"] == pytest.approx(10 * np.log(3), abs=0.5)
    assert result["settle_ns"] == pytest.approx(20 * np.log(5), abs=0.5)
    assert result["peak_fall_pct"] == pytest.approx(5, abs=0.1)
    assert result["peak_rise_pct"] == pytest.approx(3, abs=0.1)
    assert result["refused_sinks"] == 0
    assert result["mean_ua"] == pytest.approx(5.0, rel=1e-3)


def test_bank_mean_is_the_mean_over_sinks(record):
    time, a, b, edges = record
    low = response(time, edges, "A", tau_fall=20e-9, tau_rise=10e-9, final=4e-6)
    high = response(time, edges, "A", tau_fall=20e-9, tau_rise=10e-9, final=6.5e-6)
    assert recovery(time, a, b, [("low", low), ("high", high)])["mean_ua"] == pytest.approx(5.25, rel=1e-3)


def test_swapped_edge_changes_the_answer(record):
    time, a, b, edges = record
    current = response(time, edges, "A", tau_fall=20e-9, tau_rise=10e-9)
    right = recovery(time, a, b, [("i0", current)])
    swapped = recovery(time, b, a, [("i0", current)])
    assert swapped["settle_rise_ns"] == pytest.approx(right["settle_fall_ns"], abs=0.01)
    assert swapped["settle_fall_ns"] == pytest.approx(right["settle_rise_ns"], abs=0.01)
    assert swapped["settle_rise_ns"] > 1.5 * right["settle_rise_ns"]


def test_response_ahead_of_its_edge_is_caught(record):
    time, a, b, edges = record
    current = response(time, edges, "A", tau_fall=20e-9, tau_rise=10e-9)
    late_a, late_b = selects(time, [edge + 40e-9 for edge in edges])
    right = recovery(time, a, b, [("i0", current)])
    late = recovery(time, late_a, late_b, [("i0", current)])
    # the rise response now falls inside the fall phase, which then ends out of band
    assert right["settle_fall_ns"] < 40
    assert late["settle_fall_ns"] > 400


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sink_in_either_order(record, order):
    time, a, b, edges = record
    slow = response(time, edges, "A", tau_fall=40e-9, tau_rise=10e-9)
    fast = response(time, edges, "A", tau_fall=10e-9, tau_rise=5e-9)
    currents = [("slow", slow), ("fast", fast)][::order]
    assert recovery(time, a, b, currents)["settle_ns"] == pytest.approx(40 * np.log(5), abs=0.5)


def test_flat_rail_current_is_refused(record):
    time, a, b, edges = record
    result = recovery(time, a, b, [("i0", np.full_like(time, 40e-6))])
    # never settled: the whole fall phase, from its edge to the next
    assert result["refused_sinks"] == 1
    assert result["settle_ns"] == pytest.approx((edges[1] - edges[0]) * 1e9, abs=3)


def test_dead_bank_is_refused(record):
    time, a, b, _ = record
    for level in (1e-9, 0.0, -1e-6):
        result = recovery(time, a, b, [("i0", np.full_like(time, level))])
        assert result["refused_sinks"] == 1
        assert result["settle_ns"] > 450
        assert all(np.isfinite(value) for value in result.values())


def test_one_stuck_sink_among_good_ones_is_refused(record):
    time, a, b, edges = record
    good = response(time, edges, "A", tau_fall=20e-9, tau_rise=10e-9)
    result = recovery(time, a, b, [("good", good), ("stuck", np.full_like(time, 0.0))])
    assert result["refused_sinks"] == 1
    assert result["settle_ns"] > 450
    # the peak errors are the good sink's own
    assert result["peak_fall_pct"] == pytest.approx(5, abs=0.1)


def test_one_direction_only_is_refused():
    time = np.arange(0, 1e-6, STEP)
    a, b = selects(time, [0.5e-6])
    with pytest.raises(RecordError, match="each direction"):
        recovery(time, a, b, [("i0", np.full_like(time, 5e-6))])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RecordError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(rsa) i(vm0)\n 0 1 2\n 1e-9 x 2\n")
    with pytest.raises(RecordError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(rsa) i(vm0)\n 0 1 2\n 1e-9 2\n")
    with pytest.raises(RecordError):
        read_table(short)
