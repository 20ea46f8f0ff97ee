import numpy as np
import pytest

from measure.records import RecordError
from measure.supply import rejection, worst_curve

FREQUENCY = np.logspace(3, 7, 81)
DC = np.full(16, 5e-6)


def flat(level):
    return [np.full(FREQUENCY.size, level) for _ in range(16)]


def test_known_rejection():
    # 0.5 uA per volt on 5 uA is 10 %/V
    result = rejection(FREQUENCY, flat(0.5e-6), DC, np.full(81, 0.01), np.full(81, 0.02))
    assert result["psr_pct_per_v"] == pytest.approx(10.0)
    assert result["rep_vv"] == pytest.approx(0.01)
    assert result["vg_vv"] == pytest.approx(0.02)


def test_relative_to_the_bank_mean_not_to_5ua():
    result = rejection(FREQUENCY, flat(0.5e-6), DC / 2, np.zeros(81), np.zeros(81))
    assert result["psr_pct_per_v"] == pytest.approx(20.0)


@pytest.mark.parametrize("sink, point", [(0, 5), (15, 75), (7, 40)])
def test_worst_sink_and_frequency_in_any_order(sink, point):
    sinks = flat(0.1e-6)
    sinks[sink] = sinks[sink].copy()
    sinks[sink][point] = 0.4e-6
    line = np.linspace(0.001, 0.1, 81)
    result = rejection(FREQUENCY, sinks, DC, np.zeros(81), line)
    assert result["worst_sink"] == sink
    assert result["peak_hz"] == pytest.approx(FREQUENCY[point])
    assert result["psr_pct_per_v"] == pytest.approx(8.0)
    assert result["vg_vv"] == pytest.approx(line[point])


def test_points_outside_the_band_do_not_count():
    frequency = np.logspace(2, 8, 61)
    sinks = [np.full(61, 0.1e-6) for _ in range(16)]
    sinks[3][0] = 5e-6
    sinks[4][-1] = 5e-6
    result = rejection(frequency, sinks, DC, np.zeros(61), np.zeros(61))
    assert result["psr_pct_per_v"] == pytest.approx(2.0)


def test_dead_macro_is_refused():
    with pytest.raises(RecordError, match="outside 2 to 12 uA"):
        rejection(FREQUENCY, flat(0.0), np.full(16, 40e-6), np.zeros(81), np.zeros(81))
    with pytest.raises(RecordError, match="outside 2 to 12 uA"):
        rejection(FREQUENCY, flat(0.0), np.zeros(16), np.zeros(81), np.zeros(81))


def test_garbled_records_fail():
    with pytest.raises(RecordError, match="cover the band"):
        rejection(FREQUENCY[:60], [values[:60] for values in flat(1e-7)], DC, np.zeros(60), np.zeros(60))
    with pytest.raises(RecordError):
        rejection(FREQUENCY, flat(1e-7)[:15], DC, np.zeros(81), np.zeros(81))
    with pytest.raises(RecordError):
        rejection(FREQUENCY[::-1], flat(1e-7), DC, np.zeros(81), np.zeros(81))
    broken = flat(1e-7)
    broken[2][3] = np.nan
    with pytest.raises(RecordError):
        rejection(FREQUENCY, broken, DC, np.zeros(81), np.zeros(81))


@pytest.mark.parametrize("worst", [0, 15])
def test_worst_curve_takes_the_largest_sink_at_each_frequency(worst):
    sinks = np.full((16, 3), 0.1e-6)
    sinks[worst] = [0.2e-6, 0.05e-6, 1e-6]
    curve = worst_curve(sinks, DC)
    assert curve == pytest.approx([4.0, 2.0, 20.0])


def test_worst_curve_refuses_a_dead_macro_or_a_short_record():
    with pytest.raises(RecordError):
        worst_curve(np.full((16, 3), 1e-7), np.zeros(16))
    with pytest.raises(RecordError):
        worst_curve(np.full((15, 3), 1e-7), DC)
