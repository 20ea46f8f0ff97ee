"""Flow bench: the kit's stock OpenROAD flow on sb_trim_reg, with its slack and routing violations."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "sb_trim_reg"
PLATFORM = "ihp-sg13g2"


class FlowError(RuntimeError):
    pass


def make(flow_home, work, *arguments, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "".join(open(log).readlines()[-15:])
        raise FlowError(f"'{' '.join(arguments) or 'make'}' failed with exit {result.returncode}:\n{tail}")
    return Path(log).read_text()


def slacks(text, corners=("slow", "fast")):
    """{(corner, 'setup' or 'hold'): ns} from the report script's lines; every pair must be there."""
    found = {}
    for corner, check, value in re.findall(r"^slack (\S+) (setup|hold) (\S+)$", text, re.MULTILINE):
        try:
            found[(corner, check)] = float(value)
        except ValueError as error:
            raise FlowError(f"slack '{value}' at {corner} {check} is not a number") from error
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise FlowError(f"the timing report has no slack for {', '.join(missing)}")
    return found


def worst(timing):
    """Worst setup and hold slack over the corners."""
    return {f"{check}_slack_ns": min(value for (_, kind), value in timing.items() if kind == check)
            for check in ("setup", "hold")}


def route_violations(report, metrics):
    """Detailed-routing violations: the entries of the router's report, which must agree with its metric."""
    if not report.is_file():
        raise FlowError(f"no detailed-routing report at {report}")
    if not metrics.is_file():
        raise FlowError(f"no routing metrics at {metrics}")
    listed = len(re.findall(r"violation type", report.read_text(), re.IGNORECASE))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if counted is None:
        raise FlowError(f"{metrics} has no detailed-routing violation count")
    if int(counted) != listed:
        raise FlowError(f"the router counted {counted} violations but its report lists {listed}")
    return listed


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    work = work.resolve()
    if work == flow_home.resolve() or flow_home.resolve() in work.parents:
        print(f"flow: the build folder {work} lies inside FLOW_HOME", file=sys.stderr)
        return 1
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    try:
        make(flow_home, work, log=work / "flow.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")
        timing = slacks(make(flow_home, work, f"RUN_SCRIPT={REPORT}", "run", log=work / "report.log"))
        violations = route_violations(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt",
                                      work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    cpu = os.times()

    figures = worst(timing) | {"route_violations": violations}
    for (corner, check), value in sorted(timing.items()):
        figures[f"{check}_slack_{corner}_ns"] = value
    figures["flow_wall_s"] = time.monotonic() - start
    figures["flow_cpu_s"] = cpu.children_user + cpu.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
