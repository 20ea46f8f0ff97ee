import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.records import RecordError

spec = importlib.util.spec_from_file_location("post", Path(__file__).resolve().parent.parent / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def write_sweep(folder, currents, sweep=(0.45, 0.9)):
    voltages = np.linspace(sweep[0], sweep[1], 10)
    names = " ".join(f"i(vm{k})" for k in range(16))
    lines = [f"v-sweep {names}"]
    for step, volt in enumerate(voltages):
        row = [volt] + [low + (high - low) * step / 9 for low, high in currents]
        lines.append(" ".join(f"{value:.9e}" for value in row))
    (folder / "corerout.txt").write_text("\n".join(lines) + "\n")


def write_core(folder, drains=None, line=0.4e-12):
    """An extracted sb_core with the given wiring on each column and on the gate line."""
    ports = " ".join(f"col{k}" for k in range(16))
    body = [f".subckt sb_core vdd vss nbias rep out vg {ports}"]
    for k, farads in enumerate(drains or []):
        body.append(f"Cw{k} col{k} vss {farads:.4e}")
    if drains:
        body.append(f"Cline vg vss {line:.4e}")
    body.append(".ends")
    (folder / "cells.spice").write_text("\n".join(body) + "\n")


@pytest.mark.parametrize("worst", [2, 13])
def test_core_sweep_gives_the_worst_sink(tmp_path, worst):
    currents = [(5e-6, 5.05e-6)] * 16
    currents[worst] = (5e-6, 5.1e-6)
    write_sweep(tmp_path, currents)
    write_core(tmp_path, [1e-15] * 16)
    result = post.corerout(tmp_path)
    assert result["delta_pct"] == pytest.approx(2.0)
    assert result["worst_sink"] == worst


def test_core_sweep_reads_its_own_record(tmp_path):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16)
    write_core(tmp_path, [1e-15] * 16)
    (tmp_path / "corerout.txt").rename(tmp_path / "rout.txt")
    with pytest.raises(RecordError):
        post.corerout(tmp_path)


def test_short_core_sweep_fails(tmp_path):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16, sweep=(0.45, 0.7))
    write_core(tmp_path, [1e-15] * 16)
    with pytest.raises(RecordError, match="0.45 to 0.9"):
        post.corerout(tmp_path)


@pytest.mark.parametrize("worst", [0, 11])
def test_wiring_of_the_worst_column_and_the_line(tmp_path, worst):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16)
    drains = [1.0e-15] * 16
    drains[worst] = 2.5e-15
    write_core(tmp_path, drains, line=0.45e-12)
    result = post.corerout(tmp_path)
    assert result["drain_wiring_ff"] == pytest.approx(2.5)
    assert result["drain_wiring_worst_column"] == worst
    assert result["line_wiring_ff"] == pytest.approx(450)


def test_schematic_core_prints_no_wiring(tmp_path):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16)
    write_core(tmp_path)
    assert "drain_wiring_ff" not in post.corerout(tmp_path)


def test_extraction_that_lost_a_column_fails(tmp_path):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16)
    write_core(tmp_path, [1e-15] * 15)
    with pytest.raises(RecordError, match="col15"):
        post.corerout(tmp_path)
