"""Trim bench: the tester's two-code trim of the bank mean, then a sweep of all 64 codes."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.ngpipe import Session  # noqa: E402
from measure.records import RecordError  # noqa: E402
from measure.trim import CODES, TARGET, linearity, pins, trim  # noqa: E402

COLUMNS = 16
PINS = ["t0", "t1", "t2", "t3", "t4", "t5"]


def deck(header, netlist):
    columns = "\n".join(f"rcol{k} hold wire{k} 1k\nvm{k} wire{k} col{k} 0" for k in range(COLUMNS))
    ports = " ".join(f"col{k}" for k in range(COLUMNS))
    drives = "\n".join(f"v{pin} drive_{pin} 0 0\nr{pin} drive_{pin} {pin} 1k" for pin in PINS + ["r0", "r1", "r2"])
    return f"""* trim: the macro on the tester, columns held at 0.675 V
.include {header}
.include {netlist}
.include {ROOT}/cells/screenbias.spice
vsup vdd 0 {{vdd}}
vhold hold 0 0.675
{columns}
{drives}
xdut vdd 0 {ports} t0 t1 t2 t3 t4 t5 r0 r1 r2 screenbias
.end
"""


class Tester:
    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.readings = 0

    def read(self, code, setting):
        """Bank mean in A at a code and range setting: the summed column current over 16."""
        if not 0 <= code < CODES:
            raise RecordError(f"code {code} is outside 0 to 63")
        bits = [(code >> index) & 1 for index in range(len(PINS))]
        levels = dict(zip(PINS, bits)) | pins(setting)
        commands = [f"alter v{pin} dc={level * self.supply}" for pin, level in levels.items()]
        names = [f"i(vm{k})" for k in range(COLUMNS)]
        found = self.session.values(*commands, "op", "print " + " ".join(names))
        missing = [name for name in names if name not in found]
        if missing:
            raise RecordError(f"no current for {missing[0]} at code {code}")
        self.readings += 1
        return sum(found[name] for name in names) / COLUMNS


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "trim.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    session = Session(path, folder)
    try:
        tester = Tester(session, float(os.environ["SIGNOFF_VDD"]))
        code, setting, mean = trim(tester.read)
        means = [tester.read(each, setting) for each in range(CODES)]
    except RecordError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
        (folder / "ngspice.log").write_text("".join(session.log))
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
