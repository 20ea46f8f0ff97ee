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


@pytest.mark.parametrize("worst", [2, 13])
def test_core_sweep_gives_the_worst_sink(tmp_path, worst):
    currents = [(5e-6, 5.05e-6)] * 16
    currents[worst] = (5e-6, 5.1e-6)
    write_sweep(tmp_path, currents)
    result = post.corerout(tmp_path)
    assert result["delta_pct"] == pytest.approx(2.0)
    assert result["worst_sink"] == worst


def test_core_sweep_reads_its_own_record(tmp_path):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16)
    (tmp_path / "corerout.txt").rename(tmp_path / "rout.txt")
    with pytest.raises(RecordError):
        post.corerout(tmp_path)


def test_short_core_sweep_fails(tmp_path):
    write_sweep(tmp_path, [(5e-6, 5.05e-6)] * 16, sweep=(0.45, 0.7))
    with pytest.raises(RecordError, match="0.45 to 0.9"):
        post.corerout(tmp_path)
