"""Drift bench: bank mean over temperature and supply after the tester's trim at 27 C and 1.2 V."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure.records import RecordError, read_table  # noqa: E402
from measure.trim import trim  # noqa: E402
from trim import COLUMNS, tester_session  # noqa: E402

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 85, 5)


def sweep(tester, code, setting, supply, folder):
    """Bank mean in A against temperature at one supply, the pins held at the trimmed code."""
    tester.supply = supply
    name = f"drift_{supply:.2f}.txt"
    mean = " + ".join(f"i(vm{k})" for k in range(COLUMNS))
    commands = [f"alter vsup dc={supply}", *tester.drive(code, setting),
                "dc temp {} {} {}".format(*TEMPERATURES), f"let mean = ({mean}) / {COLUMNS}",
                "set wr_vecnames", "set wr_singlescale", f"wrdata {name} mean", "print length(mean)"]
    points = (TEMPERATURES[1] - TEMPERATURES[0]) // TEMPERATURES[2] + 1
    if tester.session.values(*commands).get("length(mean)") != points:
        raise RecordError(f"the temperature sweep at {supply} V did not finish")
    table = read_table(folder / name)
    return table[next(iter(table))], table["mean"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, supply = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    if abs(supply - 1.2) > 1e-9 or abs(float(os.environ["SIGNOFF_TEMP"]) - 27) > 1e-9:
        print("drift: the trim must run at 27 C and 1.2 V (--at temp=27,vdd=1.2)", file=sys.stderr)
        return 1
    log = []
    try:
        with tester_session(folder, "drift", header, netlist, supply, log) as tester:
            code, setting, trimmed = trim(tester.read)
            curves = {each: sweep(tester, code, setting, each, folder) for each in SUPPLIES}
    except RecordError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    finally:
        (folder / "ngspice.log").write_text("".join(log))

    print(f"code = {code}")
    print(f"range = {setting}")
    print(f"trimmed_ua = {trimmed * 1e6:.6g}")
    worst = 0.0
    for each, (temperatures, means) in curves.items():
        deviation = (means - trimmed) / trimmed * 100
        label = f"{each * 100:.0f}"
        print(f"cold_pct_{label} = {deviation[0]:.4g}")
        print(f"hot_pct_{label} = {deviation[-1]:.4g}")
        worst = max(worst, float(abs(deviation).max()))
    print(f"drift_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
