import subprocess

import numpy as np
import pytest

from benches.refloop import BREAKS, ends, gains, injections, probe, running
from measure.loop import phase_margin
from measure.netlist import open_loop
from measure.records import RecordError

# two transconductance stages in a ring, the first inverting, with a load on its input
TOY = """
.subckt invert in out
gstage out 0 in 0 1m
rout out 0 100k
cout out 0 1p
rin in 0 50k
.ends
.subckt follow in out
gstage 0 out in 0 0.2m
rout out 0 10k
cout out 0 100f
.ends
.subckt ring
xa n1 n2 invert
xb n2 n1 follow
rside n1 0 20k
.ends
"""


def toy_gain(frequency):
    s = 2j * np.pi * frequency
    first = 1e-3 * 100e3 / (1 + s * 100e3 * 1e-12)
    shunt = 1 / (1 / 10e3 + 1 / 20e3 + 1 / 50e3)
    second = 0.2e-3 * shunt / (1 + s * shunt * 100e-15)
    return first * second


@pytest.mark.parametrize("side, device, terminal", [("load", "xa", 0), ("drive", "xb", 1)])
def test_ring_known_answer(tmp_path, side, device, terminal):
    driving, loaded = ends("toy", side)
    deck = "* ring\n" + TOY + open_loop(TOY, "ring", device, terminal, "n1", "ring_open")
    deck += f"xtoy toy_net toy_open ring_open\n{probe('toy', driving, loaded)}"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n" + injections({"toy": (driving, loaded)}, "toy")
    deck += ".endc\n.end\n"
    (tmp_path / "ring.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]

    frequency, found = gains(tmp_path, "toy", ["toy"])
    expected = toy_gain(frequency)
    assert np.allclose(found["toy"], expected, rtol=1e-3)
    margin = phase_margin(frequency, found["toy"])
    assert margin["pm_deg"] == pytest.approx(phase_margin(frequency, expected)["pm_deg"], abs=0.2)
    assert 30 < margin["pm_deg"] < 80


def test_swapped_sides_give_another_gain(tmp_path):
    driving, loaded = ends("toy", "drive")
    deck = "* ring\n" + TOY + open_loop(TOY, "ring", "xa", 0, "n1", "ring_open")
    deck += f"xtoy toy_net toy_open ring_open\n{probe('toy', driving, loaded)}"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n" + injections({"toy": (driving, loaded)}, "toy")
    deck += ".endc\n.end\n"
    (tmp_path / "ring.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    frequency, found = gains(tmp_path, "toy", ["toy"])
    assert not np.allclose(found["toy"], toy_gain(frequency), rtol=0.1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        gains(tmp_path, "refloop_k0", BREAKS)


def operating_points(k, values):
    return "\n".join(f"k{k}_ip_{loop} = {value}" for loop, value in zip(BREAKS, values)) + "\n"


def test_running_known_answer():
    log = "noise\n" + operating_points(3, [2.45, 2.4502, 2.4498])
    assert running(log, 3) == pytest.approx(2.45, rel=1e-4)


@pytest.mark.parametrize("log", [
    operating_points(3, [2.45, 2.45]),                  # a copy without its point
    operating_points(3, [2.45, 2.45, 1e-4]),            # the zero-current state
    operating_points(3, [2.45, 2.45, 2.6]),             # copies that disagree
    operating_points(3, [2.45, 2.45, "nan"]),
    operating_points(3, [2.45, 2.45, "oops"]),
    operating_points(2, [2.45, 2.45, 2.45]),            # another setting
    operating_points(3, [2.45, 2.45, 2.45]) * 2,        # the same point twice
])
def test_running_garbled_fails(log):
    with pytest.raises(RecordError):
        running(log, 3)
