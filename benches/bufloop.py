"""bufloop: loop gain of the replica filter's precharge buffer in the macro, held in its precharge state."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.loop import phase_margin  # noqa: E402
from measure.netlist import NetlistError, instance_nodes, subcircuit  # noqa: E402
from measure.records import RecordError  # noqa: E402
from refloop import gains, injections, probe  # noqa: E402

COLUMNS = 16

# the timer's outputs during the precharge, held by the bench: 1 for vdd, 0 for vss
STATE = {"pre": 1, "pre2": 1, "preb": 0}

# the buffer must follow rep, or it is not running
FOLLOW_MV = 20


def flat_core(text):
    """sb_core's logical lines with the filter flat in it, its inner nets and devices named as
    extraction names them (xfilter_bo), whether the netlist holds the drawn core or the schematic."""
    core = subcircuit(text, "sb_core")
    instances = [line for line in core[1:-1] if line.split()[0].lower() == "xfilter"]
    if not instances:
        return core
    tokens = instances[0].split()
    body = subcircuit(text, "sb_filter")
    ports = body[0].split()[2:]
    actual = dict(zip(ports, tokens[1:1 + len(ports)]))
    lines = []
    for line in body[1:-1]:
        fields = line.split()
        for position in instance_nodes(fields):
            fields[position] = actual.get(fields[position], f"xfilter_{fields[position]}")
        fields[0] = f"xfilter_{fields[0]}"
        lines.append(" ".join(fields))
    index = core.index(instances[0])
    return core[:index] + lines + core[index + 1:]


def mos(fields):
    """Drain, gate, source and model of a MOS instance line, or None for any other instance."""
    nodes = instance_nodes(fields)
    model = fields[nodes[-1] + 1]
    if len(nodes) != 4 or not model.startswith("sg13_lv_"):
        return None
    return fields[nodes[0]], fields[nodes[1]], fields[nodes[2]], model


def opened_core(text):
    """A copy of sb_core, sb_core_open, in which the buffer's output bo is split after its drains:
    xb2's gate and the output switch xo move to bo_open. The gates that drive the timer's outputs
    are taken out, and those nets and both sides of the break are appended to the ports."""
    core = flat_core(text)
    held = {f"xfilter_{name}" for name in STATE}
    output, opened = "xfilter_bo", "xfilter_bo_open"
    lines, gate_moves, switch_moves, removed = [], 0, 0, {name: 0 for name in held}
    for line in core[1:-1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            lines.append(line)
            continue
        found = mos(fields)
        if found:
            drain, gate, source, model = found
            nodes = instance_nodes(fields)
            ends = {drain, source}
            if ends & held and ends & {"vdd", "vss"}:
                removed[(ends & held).pop()] += 1
                continue
            if model.endswith("pmos") and gate == output and ends == {output, "xfilter_btail"}:
                fields[nodes[1]] = opened
                gate_moves += 1
            elif model.endswith("nmos") and gate == "xfilter_pre" and ends == {output, "flt"}:
                fields[nodes[0] if drain == output else nodes[2]] = opened
                switch_moves += 1
        lines.append(" ".join(fields))
    if gate_moves < 1 or switch_moves < 1:
        raise NetlistError(f"the buffer's feedback device ({gate_moves}) or output switch ({switch_moves}) was not found")
    if min(removed.values()) < 2:
        raise NetlistError(f"each held net needs its inverter taken out, found {removed}")
    header = core[0].split()
    ports = header[2:] + [output, opened] + sorted(held)
    return "\n".join([" ".join([".subckt", "sb_core_open"] + ports)] + lines + [".ends sb_core_open"]) + "\n", ports


def deck(header, netlist, text, supply):
    core, ports = opened_core(text)
    columns = " ".join(f"col{k}" for k in range(COLUMNS))
    holds = "\n".join(f"rcol{k} hold col{k} 1k" for k in range(COLUMNS))
    pins = "\n".join(f"v{name} {name} 0 {supply * level:g}" for name, level in STATE.items())
    named = {port: port for port in ports} | {"vss": "0", "out": "vg", "xfilter_bo": "bo", "xfilter_bo_open": "bo_open"}
    named |= {f"xfilter_{name}": name for name in STATE}
    core_nodes = " ".join(named.get(port, port) for port in ports)
    return f"""* bufloop: the macro with the replica filter held in its precharge, opened at the buffer's output
.include {header}
.include {netlist}
{core}
vsup vdd 0 {supply:g}
{pins}

* trim code 32 and nominal range, each pin through 1k
vhigh high 0 {supply:g}
rt5 high t5 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
rr0 r0 0 1k
rr1 r1 0 1k
rr2 high r2 1k

xref vdd 0 pbias nbias r0 r1 r2 sb_ref
xdac vdd 0 pbias t0 t1 t2 t3 t4 t5 rep dacline dacline sb_dac
xcore {core_nodes} sb_core_open
xcpbias_wire pbias 0 cparasitic c=20f
xcnbias_wire nbias 0 cparasitic c=20f
vhold hold 0 0.675
{holds}
{probe("buffer", "bo", "bo_open")}
.control
set wr_singlescale
set wr_vecnames
op
let follow_mv = 1e3 * (v(bo) - v(rep))
echo "follow_mv = $&follow_mv"
{injections({"buffer": ("bo", "bo_open")}, "bufloop")}.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        text = Path(netlist).read_text()
        (folder / "bufloop.sp").write_text(deck(header, netlist, text, float(os.environ["SIGNOFF_VDD"])))
    except (OSError, NetlistError) as error:
        print(f"bufloop: {error}", file=sys.stderr)
        return 1

    # stale records from an earlier run must not stand in for a failed one
    for old in folder.glob("bufloop_*.txt"):
        old.unlink()
    run = subprocess.run(["ngspice", "-b", "bufloop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.strip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        print(f"bufloop: ngspice ended with {run.returncode}: {errors[:3]}", file=sys.stderr)
        return 1

    try:
        found = [line.split(" = ")[1] for line in run.stdout.splitlines() if line.startswith("follow_mv = ")]
        if len(found) != 1:
            raise RecordError("the buffer's operating point was not printed")
        follow = float(found[0])
        if abs(follow) > FOLLOW_MV:
            raise RecordError(f"the buffer's output sits {follow:.3g} mV from rep, so it is not running")
        frequency, loops = gains(folder, "bufloop", ["buffer"])
        result = phase_margin(frequency, loops["buffer"]) | {"follow_mv": follow}
    except (RecordError, ValueError) as error:
        print(f"bufloop: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
