import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import plots  # noqa: E402
from measure.records import RecordError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def run_folder(tmp_path, text):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(HEADER + text)
    return tmp_path


def worst_cells(tmp_path, monkeypatch, text):
    rows = []
    monkeypatch.setattr(plots, "pooled_matching", lambda run: (0.5, 0.2))
    monkeypatch.setattr(plots, "drift_rows", lambda drift: [])
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.setattr(plots, "rst_table", lambda header, table: rows.extend(table) or [])
    plots.figure_tables(run_folder(tmp_path, text), tmp_path, "a test run")
    return {row[0]: row[4:] for row in rows}


@pytest.mark.parametrize("order", [("2.0", "5.0"), ("5.0", "2.0")])
def test_worst_sample_is_largest_for_a_max_row_and_smallest_for_a_min_row(tmp_path, monkeypatch, order):
    text = "".join(f"trim_lsb,tt temp=27 vdd=1.2 sample {k},{value},%,schematic\n" for k, value in enumerate(order))
    text += "".join(f"trim_high,tt temp=27 vdd=1.2 sample {k},{value},uA,schematic\n" for k, value in enumerate(order))
    cells = worst_cells(tmp_path, monkeypatch, text)
    assert cells["trim lsb"][0] == "5"
    assert cells["trim high"][0] == "2"
    assert cells["trim lsb"][1] == "-"


def test_corner_of_a_statistic_row_is_read_without_its_comma(tmp_path):
    found, _ = plots.corner_values(run_folder(tmp_path, "bank_mean_spread,\"tt, sigma/mean of 10 samples\",0.0079,,schematic\n"))
    assert found["bank_mean_spread"] == {"tt": [0.0079]}


def test_a_row_without_a_value_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.corner_values(run_folder(tmp_path, "model,tt,,%,schematic\n"))


def test_a_row_missing_from_the_configuration_fails(tmp_path, monkeypatch):
    with pytest.raises(RecordError):
        worst_cells(tmp_path, monkeypatch, "no_such_row,tt,1.0,%,schematic\n")


def test_an_empty_record_fails(tmp_path):
    with pytest.raises(RecordError):
        plots.corner_values(run_folder(tmp_path, ""))


def match_run(tmp_path, count, offsets):
    for sample in range(count):
        folder = tmp_path / "spec" / "match" / f"tt_sample_{sample + 1}"
        folder.mkdir(parents=True)
        currents = [5e-6 * (1 + offsets[sample]) * (1 + (0.01 if k % 2 else -0.01)) for k in range(16)]
        names = " ".join(f"i(vm{k})" for k in range(16))
        (folder / "match.txt").write_text(f"vdd {names}\n1.2 " + " ".join(f"{value:.9e}" for value in currents) + "\n")
    return tmp_path


def test_pooled_matching_counts_the_shift_between_banks(tmp_path):
    pooled, per_bank = plots.pooled_matching(match_run(tmp_path, 10, [0.0] * 10))
    assert per_bank == pytest.approx(1.0328, rel=1e-3)
    assert pooled == pytest.approx(1.0025, rel=1e-3)
    shifted, _ = plots.pooled_matching(match_run(tmp_path / "shifted", 10, [0.0, 0.05] * 5))
    assert shifted > 2.5


def test_pooled_matching_needs_ten_samples(tmp_path):
    with pytest.raises(RecordError):
        plots.pooled_matching(match_run(tmp_path, 9, [0.0] * 9))
