"""refloop: loop gains inside sb_ref by Tian's double injection, at every range setting."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.loop import loop_gain, low_frequency_gain_db, phase_margin, worst_margin  # noqa: E402
from measure.netlist import NetlistError, open_loop  # noqa: E402
from measure.records import RecordError, read_table  # noqa: E402

SETTINGS = range(8)
RUNNING_UA = (0.5, 6.0)
SWEEP = "ac dec 40 10 1g"

# Each break names a device terminal, the net it leaves, and whether that terminal drives the
# loop or loads it. The vgs break lies in the path that the Vgs loop shares with its local
# positive loop, so it gives the margin of the whole loop. The path break opens the Vgs path
# alone, with the positive loop closed, for the gain condition.
BREAKS = {
    "vgs": ("xmn_casc", 0, "pmirror", "drive"),
    "amp": ("xamp_in_out", 1, "out_low", "load"),
    "path": ("xmp_res_top", 0, "vgs", "drive"),
}
MARGINS = ("vgs", "amp")


def ends(loop, side):
    """Top-level nodes of a break: the driving side, then the loaded side."""
    net, opened = f"{loop}_net", f"{loop}_open"
    return (opened, net) if side == "drive" else (net, opened)


def probe(loop, driving, loaded):
    return f"vprobe_{loop} {driving} {loaded} dc 0 ac 1\niprobe_{loop} 0 {loaded} dc 0 ac 0\n"


def injections(nodes, tag):
    """Control lines for both injections into every break, nodes being {loop: (driving, loaded)}.
    They leave TAG_voltage.txt and TAG_current.txt."""
    lines = [f"alter @vprobe_{loop}[acmag] = 1\nalter @iprobe_{loop}[acmag] = 0" for loop in nodes]
    lines.append(SWEEP)
    names = []
    for loop, pair in nodes.items():
        for side, node in zip("ab", pair):
            lines.append(f"let {loop}_{side}_re = real(v({node}))\nlet {loop}_{side}_im = imag(v({node}))")
            names += [f"{loop}_{side}_re", f"{loop}_{side}_im"]
    lines.append(f"wrdata {tag}_voltage.txt {' '.join(names)}")

    lines += [f"alter @vprobe_{loop}[acmag] = 0\nalter @iprobe_{loop}[acmag] = 1" for loop in nodes]
    lines.append(SWEEP)
    names = []
    for loop in nodes:
        lines.append(f"let {loop}_i_re = real(i(vprobe_{loop}))\nlet {loop}_i_im = imag(i(vprobe_{loop}))")
        names += [f"{loop}_i_re", f"{loop}_i_im"]
    lines.append(f"wrdata {tag}_current.txt {' '.join(names)}")
    return "\n".join(lines) + "\n"


def gains(folder, tag, loops):
    """Frequency and the loop gain of each break, from the records of injections()."""
    voltage = read_table(folder / f"{tag}_voltage.txt")
    current = read_table(folder / f"{tag}_current.txt")
    frequency = voltage["frequency"]
    if frequency.size != current["frequency"].size or not np.allclose(frequency, current["frequency"]):
        raise RecordError(f"the two injections of {tag} were swept over different frequencies")
    found = {}
    for loop in loops:
        driving = voltage[f"{loop}_a_re"] + 1j * voltage[f"{loop}_a_im"]
        loaded = voltage[f"{loop}_b_re"] + 1j * voltage[f"{loop}_b_im"]
        through = current[f"{loop}_i_re"] + 1j * current[f"{loop}_i_im"]
        found[loop] = loop_gain(-driving / loaded, -through / (through + 1))
    return frequency, found


def circuit(loop, netlist_text):
    """An opened copy of sb_ref with its probe and the refblock loads."""
    device, terminal, net, side = BREAKS[loop]
    return open_loop(netlist_text, "sb_ref", device, terminal, net, f"sb_ref_{loop}") + f"""
x{loop} vdd 0 pbias_{loop} nbias_{loop} r0 r1 r2 {loop}_net {loop}_open sb_ref_{loop}
{probe(loop, *ends(loop, side))}vpbias_{loop} dac_{loop} pbias_{loop} 0
xdac_{loop}0 dac_{loop}_1 dac_{loop} vdd vdd sg13_lv_pmos w=100u l=10u ng=50
xdac_{loop}1 dac_{loop}_2 dac_{loop} dac_{loop}_1 vdd sg13_lv_pmos w=100u l=10u ng=50
xdac_{loop}2 dac_{loop} dac_{loop} dac_{loop}_2 vdd sg13_lv_pmos w=100u l=10u ng=50
xota_tail_{loop} 0 nbias_{loop} 0 0 sg13_lv_nmos w=16u l=2u
xota_pair_{loop} 0 nbias_{loop} 0 0 sg13_lv_nmos w=128u l=2u
"""


def setting(k, supply):
    """Control lines for setting k = 4 r2 + 2 r1 + r0: the pins, I_p of every copy, both injections."""
    lines = [f"\n* setting {k}"]
    lines += [f"alter vr{bit} dc = {supply * ((k >> bit) & 1)}" for bit in range(3)]
    lines.append("op")
    for loop in BREAKS:
        lines.append(f"let ip_{loop} = i(vpbias_{loop})*1e6\necho \"k{k}_ip_{loop} = $&ip_{loop}\"")
    nodes = {loop: ends(loop, BREAKS[loop][3]) for loop in BREAKS}
    return "\n".join(lines) + "\n" + injections(nodes, f"refloop_k{k}")


def deck(header, netlist_text, supply):
    loops = "".join(circuit(loop, netlist_text) for loop in BREAKS)
    settings = "".join(setting(k, supply) for k in SETTINGS)
    return f"""* refloop: sb_ref opened inside each loop
.include {header}
{loops}
vsup vdd 0 {{vdd}}
vr0 drive_r0 0 0
rr0 drive_r0 r0 1k
vr1 drive_r1 0 0
rr1 drive_r1 r1 1k
vr2 drive_r2 0 0
rr2 drive_r2 r2 1k

.control
set wr_singlescale
set wr_vecnames
{settings}.endc
.end
"""


def running(log, k):
    """I_p of every opened copy at setting k, which must agree and lie in the running range."""
    values = []
    for loop in BREAKS:
        name = f"k{k}_ip_{loop} = "
        found = [line[len(name):] for line in log.splitlines() if line.startswith(name)]
        if len(found) != 1:
            raise RecordError(f"setting {k} has no operating point for the {loop} copy")
        try:
            values.append(float(found[0]))
        except ValueError as error:
            raise RecordError(f"setting {k}: {error}") from error
    values = np.array(values)
    if not np.all((values >= RUNNING_UA[0]) & (values <= RUNNING_UA[1])):
        raise RecordError(f"I_p at setting {k} is {values} uA, outside {RUNNING_UA} uA, so a copy is not running")
    if np.ptp(values) > 1e-3 * values.mean():
        raise RecordError(f"the opened copies disagree on I_p at setting {k}: {values} uA")
    return float(values.mean())


def figures(folder, log):
    margins, path_gain, currents = {}, {}, {}
    for k in SETTINGS:
        currents[k] = running(log, k)
        frequency, found = gains(folder, f"refloop_k{k}", BREAKS)
        for loop in MARGINS:
            margins[(loop, k)] = phase_margin(frequency, found[loop])
        path_gain[k] = low_frequency_gain_db(frequency, found["path"])

    (_, at), worst = worst_margin(margins)
    result = {"pm_deg": worst["pm_deg"], "pm_setting": at}
    for name in MARGINS:
        (_, at), each = worst_margin({key: value for key, value in margins.items() if key[0] == name})
        result |= {f"pm_{name}_deg": each["pm_deg"], f"pm_{name}_setting": at, f"ugf_{name}_mhz": each["ugf_mhz"]}
    lowest = min(path_gain, key=path_gain.get)
    result |= {"path_gain_db": path_gain[lowest], "path_gain_setting": lowest}
    for k in SETTINGS:
        result[f"ip_k{k}_ua"] = currents[k]
        for name in MARGINS:
            result[f"pm_{name}_k{k}_deg"] = margins[(name, k)]["pm_deg"]
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        (folder / "refloop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], text, float(os.environ["SIGNOFF_VDD"])))
    except (OSError, NetlistError) as error:
        print(f"refloop: {error}", file=sys.stderr)
        return 1

    # stale records from an earlier run must not stand in for a failed one
    for old in folder.glob("refloop_k*.txt"):
        old.unlink()
    run = subprocess.run(["ngspice", "-b", "refloop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.strip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        print(f"refloop: ngspice ended with {run.returncode}: {errors[:3]}", file=sys.stderr)
        return 1

    try:
        result = figures(folder, run.stdout)
    except (RecordError, KeyError) as error:
        print(f"refloop: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
