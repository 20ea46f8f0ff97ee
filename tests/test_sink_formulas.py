"""The sink's Rout and Gm expressions against an ngspice operating point of cells/sb_sink.spice."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
DEVICES = {"m1": "xm1", "m2a": "xm2a", "m2b": "xm2b"}

DECK = """* sink at 5 uA, 0.45 V column, tt
.lib {models}/cornerMOSlv.lib mos_tt
.include {root}/cells/sb_sink.spice
iref 0 rep 5u
xrep rep rep 0 sb_sink
vgate g 0 0.4
vcol d 0 0.45
xdut d g 0 sb_sink
.control
op
let level = v(rep)
set level = "$&level"
alter vgate dc = $level
op
{probes}
dc vcol 0.44 0.46 0.02
let rout = 0.02 / (i(vcol)[0] - i(vcol)[1])
print rout
let high = $level + 0.001
let low = $level - 0.001
dc vgate $&low $&high 0.002
let gm = (i(vcol)[0] - i(vcol)[1]) / 0.002
print gm
.endc
.end
"""


def run_sink(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    osdi = sorted((PDK / "osdi").glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no OSDI models under {PDK}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    probes = "\n".join(f"print @n.xdut.{instance}.nsg13_lv_nmos[{quantity}]"
                       for instance in DEVICES.values() for quantity in ("gm", "gmb", "gds"))
    (folder / "sink.sp").write_text(DECK.format(models=PDK / "models", root=ROOT, probes=probes))
    done = subprocess.run(["ngspice", "-b", "sink.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = float(value.split()[0])
    return values


def test_rout_and_gm_expressions(tmp_path):
    values = run_sink(tmp_path)
    op = {}
    for device, instance in DEVICES.items():
        for quantity in ("gm", "gmb", "gds"):
            op[f"{quantity}_{device}"] = values[f"@n.xdut.{instance}.nsg13_lv_nmos[{quantity}]"]

    # M2 is two triode halves in series: fold them into one device seen from node x
    upper = op["gm_m2a"] + op["gmb_m2a"] + op["gds_m2a"]
    gds2 = op["gds_m2a"] * op["gds_m2b"] / (op["gds_m2b"] + upper)
    gm2 = (op["gm_m2a"] * op["gds_m2b"] + upper * op["gm_m2b"]) / (op["gds_m2b"] + upper)
    ro1, ro2 = 1 / op["gds_m1"], 1 / gds2
    gm1, gmb1 = op["gm_m1"], op["gmb_m1"]

    rout = ro1 + ro2 + (gm1 + gmb1) * ro1 * ro2
    gm = gm1 * (1 + gm2 * ro2) / (1 + (gm1 + gmb1) * ro2)
    assert values["rout"] == pytest.approx(rout, rel=0.2)
    assert values["gm"] == pytest.approx(gm, rel=0.2)

    # the degeneration must be doing its work, so the check is not passed by M1 alone
    assert values["rout"] > 3 * ro1
    assert values["gm"] < 0.6 * gm1
