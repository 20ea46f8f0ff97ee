import numpy as np
import pytest

from benches.post import PLAIN_OHMS, RTEST_CURRENT, linenoise, supply
from measure.records import RecordError

FREQUENCY = np.logspace(3, 7, 81)
NOISE_FREQUENCY = np.logspace(4, 7, 61)
FOUR_KT = 4 * 1.380649e-23 * 300.15


def write(path, names, rows):
    np.savetxt(path, np.atleast_2d(rows), header=" ".join(names), comments="")


def op_row(current, extra=()):
    return [1.2] + [current] * 16 + list(extra)


def supply_records(folder, current=5e-6, worst=1e-6):
    write(folder / "supply_op.txt", ["vdd"] + [f"i(vm{k})" for k in range(16)], op_row(current))
    sinks = np.full((16, FREQUENCY.size), 0.1e-6)
    sinks[9, 50] = worst
    rows = np.column_stack([FREQUENCY, np.full(81, 0.01), np.linspace(0, 0.5, 81), *sinks])
    write(folder / "supply_ac.txt", ["frequency", "rep_vv", "vg_vv"] + [f"i{k}" for k in range(16)], rows)


def noise_records(folder, kit_ohms=5e3, kit_density=None, line=40e-9, own=0.5e-12, current=5e-6):
    kit_density = np.sqrt(FOUR_KT * kit_ohms) if kit_density is None else kit_density
    write(folder / "linenoise_op.txt", ["vdd"] + [f"i(vm{k})" for k in range(16)] + ["v(rtest)"],
          op_row(current, [kit_ohms * RTEST_CURRENT]))
    write(folder / "linenoise_line.txt", ["frequency", "line"], np.column_stack([NOISE_FREQUENCY, np.full(61, line)]))
    write(folder / "linenoise_pair.txt", ["frequency", "pair"],
          np.column_stack([NOISE_FREQUENCY, np.full(61, own * np.sqrt(2))]))
    points = np.array([1e5, 1e6])
    write(folder / "linenoise_rppd.txt", ["frequency", "rppd"], np.column_stack([points, [kit_density] * 2]))
    write(folder / "linenoise_plain.txt", ["frequency", "plain"],
          np.column_stack([points, [np.sqrt(FOUR_KT * PLAIN_OHMS)] * 2]))


def test_supply_figures(tmp_path):
    supply_records(tmp_path)
    result = supply(tmp_path)
    assert result["psr_pct_per_v"] == pytest.approx(20.0)
    assert result["worst_sink"] == 9
    assert result["peak_hz"] == pytest.approx(FREQUENCY[50])
    assert result["vg_vv"] == pytest.approx(np.linspace(0, 0.5, 81)[50])


def test_supply_refuses_a_dead_macro(tmp_path):
    supply_records(tmp_path, current=0.0)
    with pytest.raises(RecordError):
        supply(tmp_path)


def test_linenoise_figures(tmp_path):
    noise_records(tmp_path)
    result = linenoise(tmp_path)
    assert result["line_uv"] == pytest.approx(40e-9 * np.sqrt(9.99e6) * 1e6, rel=1e-6)
    assert result["column_na"] == pytest.approx(0.5e-12 * np.sqrt(9.99e6) * 1e9, rel=1e-6)
    assert result["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_silent_rppd_fails_the_bench(tmp_path):
    noise_records(tmp_path, kit_density=1e-30)
    with pytest.raises(RecordError, match="rppd"):
        linenoise(tmp_path)


def test_missing_spectrum_fails(tmp_path):
    noise_records(tmp_path)
    (tmp_path / "linenoise_pair.txt").unlink()
    with pytest.raises(RecordError):
        linenoise(tmp_path)
