"""Trim bench: the tester's two-code trim of the bank mean, then a sweep of all 64 codes."""

import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.ngpipe import Session  # noqa: E402
from measure.records import RecordError, read_table  # noqa: E402
from measure.trim import CODES, NOMINAL, TARGET, linearity, pins, trim  # noqa: E402

COLUMNS = 16
PINS = ["t0", "t1", "t2", "t3", "t4", "t5"]


# Bias nodes of the reference, the DAC line and the core's two inputs. Newton's first step from
# zero fails on this macro, so every op falls back to gmin stepping (about 4 s). With these nodes
# set from one solved op, an op at any code or setting converges directly in about 1 s.
GUESSED = ["xdut.pbias", "xdut.nbias", "xdut.rep", "xdut.vg", "xdut.dacline"]
GUESSED += [f"xdut.xref.{node}" for node in ("ngate", "pgate", "degen", "drive", "pmirror", "vgs", "casc_ref",
                                             "casc_out", "ref_low", "out_low", "amp_tail", "amp_mirror", "ready",
                                             "ready_n", "start", "start_mid", "boost", "kick_mid")]
GUESSED += [f"xdut.xdac.{node}" for node in ("shift", "comp", "dump")]

# the inner nodes of the core's filter and OTA, as extraction names them (xota_pd) or as the
# schematic does (xota.pd); without them every op of the macro falls back to gmin stepping
CORE_PARTS = {"xota": "sb_ota", "xfilter": "sb_filter"}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}


def core_nodes(netlist):
    """Names of the core's inner filter and OTA nodes in the netlist text, for nodesets."""
    extracted = sorted(set(re.findall(r"\b(x(?:ota|filter)_[a-z0-9_]+)\b", netlist)))
    if extracted:
        return [f"xdut.xcore.{name}" for name in extracted]
    found = []
    for instance, cell in CORE_PARTS.items():
        body = re.search(rf"^\.subckt {cell} (.*?)$(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL)
        if not body:
            raise RecordError(f"the netlist has neither the extracted core nor the subcircuit {cell}")
        ports = set(body.group(1).split())
        inner = set()
        for line in body.group(2).splitlines():
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            for field in fields[1:]:
                if field in MODELS or "=" in field:
                    break
                inner.add(field)
        found += [f"xdut.xcore.{instance}.{node}" for node in sorted(inner - ports)]
    return found


# Newton often fails where the code changes in the sweep, and each failure falls back to gmin
# stepping. A short itl2 reaches it sooner, and KLU makes every step cheaper.
OPTIONS = ".options itl2=12 klu"


def deck(header, netlist, guess=None):
    columns = "\n".join(f"rcol{k} hold wire{k} 1k\nvm{k} wire{k} col{k} 0" for k in range(COLUMNS))
    ports = " ".join(f"col{k}" for k in range(COLUMNS))
    nodesets = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in (guess or {}).items())
    if guess is None:
        nodesets = f".include {ROOT}/benches/bias_guess.sp"
    # Each code pin's level is its tester source plus that bit of vcode, which stays at 0 unless
    # the 64 codes are read in one DC sweep.
    drives = "\n".join(f"v{pin} level_{pin} 0 0\n"
                        f"b{pin} drive_{pin} 0 v = v(level_{pin}) + {{vdd}} * (floor((v(code) + 0.25) / {2 ** bit})"
                        f" - 2 * floor((v(code) + 0.25) / {2 ** (bit + 1)}))\n"
                        f"r{pin} drive_{pin} {pin} 1k" for bit, pin in enumerate(PINS))
    drives += "\nvcode code 0 0\n"
    drives += "\n".join(f"v{pin} drive_{pin} 0 0\nr{pin} drive_{pin} {pin} 1k" for pin in ("r0", "r1", "r2"))
    return f"""* trim: the macro on the tester, columns held at 0.675 V
.include {header}
.include {netlist}
.include {ROOT}/cells/screenbias.spice
{OPTIONS}
vsup vdd 0 {{vdd}}
vhold hold 0 0.675
{columns}
{drives}
xdut vdd 0 {ports} t0 t1 t2 t3 t4 t5 r0 r1 r2 screenbias
{nodesets}
.end
"""


class Tester:
    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.readings = 0
        self.stepped = False

    def drive(self, code, setting):
        """The alter commands that put a code and range setting on the pins."""
        if not 0 <= code < CODES:
            raise RecordError(f"code {code} is outside 0 to 63")
        bits = [(code >> index) & 1 for index in range(len(PINS))]
        levels = dict(zip(PINS, bits)) | pins(setting)
        return [f"alter v{pin} dc={level * self.supply}" for pin, level in levels.items()]

    def guess(self, code, setting, nodes):
        """Every node of nodes at one code and setting, for the next session's nodesets."""
        names = [f"v({node})" for node in nodes]
        found = self.session.values(*self.drive(code, setting), "op", "print " + " ".join(names))
        missing = [name for name in names if name not in found]
        if missing:
            raise RecordError(f"no voltage for {missing[0]}")
        return {node: found[f"v({node})"] for node in nodes}

    def sweep(self, setting, folder):
        """Bank mean in A at every code of a range setting, from one DC sweep of vcode."""
        commands = self.drive(0, setting)
        commands += ["dc vcode 0 63 1", "let mean = (" + " + ".join(f"i(vm{k})" for k in range(COLUMNS)) + f") / {COLUMNS}",
                     "set wr_vecnames", "set wr_singlescale", "wrdata sweep.txt mean", "print length(mean)"]
        found = self.session.values(*commands)
        if found.get("length(mean)") != CODES:
            raise RecordError(f"the code sweep gave {found.get('length(mean)')} points, not {CODES}")
        table = read_table(folder / "sweep.txt")
        if "mean" not in table or len(table["mean"]) != CODES:
            raise RecordError("sweep.txt holds no bank mean for every code")
        codes = table[next(iter(table))]
        if any(abs(value - index) > 1e-6 for index, value in enumerate(codes)):
            raise RecordError("sweep.txt does not run from code 0 to 63")
        return list(table["mean"])

    def read(self, code, setting):
        """Bank mean in A at a code and range setting: the summed column current over 16."""
        names = [f"i(vm{k})" for k in range(COLUMNS)]
        start = len(self.session.log)
        found = self.session.values(*self.drive(code, setting), "op", "print " + " ".join(names))
        self.stepped |= any("gmin stepping" in line for line in self.session.log[start:])
        missing = [name for name in names if name not in found]
        if missing:
            raise RecordError(f"no current for {missing[0]} at code {code}")
        self.readings += 1
        return sum(found[name] for name in names) / COLUMNS


@contextmanager
def tester_session(folder, name, header, netlist, supply, log):
    """The tester's session, started from the bias nodes of one op at the reset state."""
    nodes = GUESSED + core_nodes(Path(netlist).read_text())
    guess_path = folder / "guess.sp"
    guess_path.write_text(deck(header, netlist))
    session = Session(guess_path, folder)
    try:
        guess = Tester(session, supply).guess(32, NOMINAL, nodes)
    finally:
        session.close()
        log += session.log

    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, guess))
    session = Session(path, folder)
    try:
        yield Tester(session, supply)
    finally:
        session.close()
        log += session.log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, supply = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    log = []
    try:
        with tester_session(folder, "trim", header, netlist, supply, log) as tester:
            code, setting, mean = trim(tester.read)
            # An op that needed gmin stepping here will need it at most codes, at about 4 s each,
            # so such a part is swept in one DC sweep instead, which gives the same means within
            # the solver's tolerance.
            if tester.stepped:
                means = tester.sweep(setting, folder)
            else:
                means = [tester.read(each, setting) for each in range(CODES)]
    except RecordError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / "ngspice.log").write_text("".join(log))
    figures = linearity(means) | {
        "mean_err_pct": abs(mean - TARGET) / TARGET * 100,
        "code": code,
        "range": setting,
        "mean_ua": mean * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
