import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import importlib.util

import numpy as np
import pytest

from measure.model import (I0, model_current, range_factors, sink_fit, temperature_fit, unit_current,
                           worst_error)
from measure.records import RecordError, read_table

# a part with round numbers: 49 nA units, -1400 ppm/C and -2 ppm/C^2, 0.47 V and 6 Mohm
PART = {"iu27": 49e-9, "tc1": -1.4e-3, "tc2": -2e-6, "vrep": 0.47, "rout": 6e6}
PART |= {f"k{setting}": 1.088 ** (setting - 4) for setting in range(8)}


def test_unit_current_of_a_linear_dac():
    codes = np.arange(64)
    assert unit_current(codes, (72 + codes) * 49e-9) == pytest.approx(49e-9, rel=1e-9)
    # every ninth code gives the same answer
    coarse = np.arange(0, 64, 9)
    assert unit_current(coarse, (72 + coarse) * 49e-9) == pytest.approx(49e-9, rel=1e-9)


def test_unit_current_counts_the_fixed_units():
    # 5.0 uA at code 32 is 104 units, so 48.08 nA and not 5.0 uA / 32
    assert unit_current([32, 33], [5.0e-6, 5.0e-6 * 105 / 104]) == pytest.approx(48.077e-9, rel=1e-4)


def test_dead_reference_is_refused():
    codes = np.arange(64)
    with pytest.raises(RecordError):
        unit_current(codes, np.full(64, 1e-12))


def test_temperature_fit_returns_the_part():
    temperatures = [-20.0, 27.0, 85.0]
    units = [model_current(0, 4, PART["vrep"], temperature, PART) / 72 for temperature in temperatures]
    fitted = temperature_fit(temperatures, units)
    assert fitted["iu27"] == pytest.approx(49e-9, rel=1e-9)
    assert fitted["tc1"] == pytest.approx(-1.4e-3, rel=1e-6)
    assert fitted["tc2"] == pytest.approx(-2e-6, rel=1e-6)


def test_temperature_fit_in_any_order():
    units = {-20.0: 52.4e-9, 27.0: 49e-9, 85.0: 44.6e-9}
    forward = temperature_fit(list(units), list(units.values()))
    backward = temperature_fit(list(units)[::-1], list(units.values())[::-1])
    assert forward == pytest.approx(backward)
    assert forward["tc1"] < 0


def test_temperature_fit_needs_three_temperatures():
    with pytest.raises(RecordError):
        temperature_fit([27.0, 27.0, 85.0], [49e-9, 49e-9, 45e-9])
    with pytest.raises(RecordError):
        temperature_fit([27.0, 85.0], [49e-9, 45e-9])


def test_range_factors_against_setting_4():
    currents = [5.0e-6 * 1.088 ** (setting - 4) for setting in range(8)]
    factors = range_factors(currents)
    assert factors["k4"] == 1.0
    assert factors["k0"] == pytest.approx(1.088 ** -4)
    assert factors["k7"] == pytest.approx(1.088 ** 3)
    with pytest.raises(RecordError):
        range_factors(currents[:7])


def test_sink_fit_returns_vrep_and_rout():
    voltages = np.linspace(0.45, 0.9, 10)
    ratios = 1 + (voltages - 0.47) / (6e6 * I0)
    fitted = sink_fit(voltages, ratios)
    assert fitted["vrep"] == pytest.approx(0.47, abs=1e-9)
    assert fitted["rout"] == pytest.approx(6e6, rel=1e-9)


def test_sink_fit_refuses_a_falling_current():
    voltages = np.linspace(0.45, 0.9, 10)
    with pytest.raises(RecordError):
        sink_fit(voltages, 1 - (voltages - 0.47) / (6e6 * I0))


def test_model_current_at_the_replica_voltage():
    # 104 units of 49 nA at setting 4, 27 C, the column at vrep
    assert model_current(32, 4, 0.47, 27.0, PART) == pytest.approx(5.096e-6, rel=1e-9)
    # 0.2 V above vrep adds 0.2 / (6 Mohm x 5 uA) = 0.667 %
    assert model_current(32, 4, 0.67, 27.0, PART) == pytest.approx(5.096e-6 * 1.0066667, rel=1e-6)


@pytest.mark.parametrize("worst", [3, 60])
def test_worst_error_in_both_orders(worst):
    transistor = np.full(64, 5e-6)
    model = transistor.copy()
    model[worst] *= 1.03
    model[63 - worst] *= 0.985
    error, where = worst_error(model, transistor)
    assert error == pytest.approx(3.0)
    assert where == worst


def test_worst_error_is_relative_to_the_transistor():
    error, _ = worst_error([2e-6], [1e-6])
    assert error == pytest.approx(100.0)


def test_worst_error_refuses_short_or_garbled_records():
    with pytest.raises(RecordError):
        worst_error([5e-6] * 63, [5e-6] * 64)
    with pytest.raises(RecordError):
        worst_error([5e-6, np.nan], [5e-6, 5e-6])
    with pytest.raises(RecordError):
        worst_error([], [])
    with pytest.raises(RecordError):
        worst_error([5e-6], [0.0])


def test_missing_or_garbled_bench_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_table(tmp_path / "dac_27.txt")
    (tmp_path / "dac_27.txt").write_text("v-sweep i(vrepm)\n0 3.5e-06\n1 nan\n")
    with pytest.raises(RecordError):
        read_table(tmp_path / "dac_27.txt")


spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def write_compare(folder, count, transistor, model, record):
    names = [f"i(vm{k})" for k in range(16)] + [f"i(vmodel_{label})" for label in bench.HOLDS]
    lines = ["v-sweep " + " ".join(names)]
    for step in range(count):
        row = [step] + [transistor(step, k) for k in range(16)] + [model(step, label) for label in bench.HOLDS]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / record).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worst_code, worst_column", [(5, 2), (58, 13)])
def test_compare_finds_the_worst_code_and_sink(tmp_path, monkeypatch, worst_code, worst_column):
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: None)

    def transistor(step, k):
        current = 5e-6 * (1.02 if (step, k) == (worst_code, worst_column) else 1.0)
        return current * (0.99 if (step, k) == (63 - worst_code, 15 - worst_column) else 1.0)

    write_compare(tmp_path, 64, transistor, lambda step, label: 5e-6, "compare_codes.txt")
    write_compare(tmp_path, 8, lambda step, k: 5e-6, lambda step, label: 5.05e-6, "compare_range.txt")
    figures = bench.compare(tmp_path, "header", "netlist", 1.2, tmp_path / "card")
    assert figures["err_code_pct"] == pytest.approx(100 * (1 - 1 / 1.02))
    assert figures["err_code_at"] == worst_code
    assert figures["err_range_pct"] == pytest.approx(1.0)


def test_compare_fails_on_a_missing_or_short_record(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda folder, name, text: None)
    with pytest.raises(RecordError):
        bench.compare(tmp_path, "header", "netlist", 1.2, tmp_path / "card")
    # a sweep that stopped at code 40
    write_compare(tmp_path, 41, lambda step, k: 5e-6, lambda step, label: 5e-6, "compare_codes.txt")
    write_compare(tmp_path, 8, lambda step, k: 5e-6, lambda step, label: 5e-6, "compare_range.txt")
    with pytest.raises(RecordError):
        bench.compare(tmp_path, "header", "netlist", 1.2, tmp_path / "card")
