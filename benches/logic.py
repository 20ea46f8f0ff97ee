"""Logic bench: the trim register under d_cosim driving the sink model, and the Icarus reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, read_table  # noqa: E402
from measure.register import BITS, Step, compare, word  # noqa: E402

RTL = ROOT / "rtl" / "sb_trim_reg.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "sb_trim_reg_reset.sv"
MODEL = ROOT / "model" / "sb_model.va"

SUPPLY = 1.2
COLUMN = 0.675
TEMPERATURE = 27.0
EDGE = 1e-9
PERIOD = 200e-9
OFFSET = 50e-9

# model parameters of the deck, away from the model's defaults so that both sides must use them
PARAMETERS = {
    "iu27": 48.6e-9, "tc1": -8e-4, "tc2": 3e-6,
    "k0": 0.714, "k1": 0.777, "k2": 0.845, "k3": 0.919, "k4": 1.0, "k5": 1.088, "k6": 1.184, "k7": 1.288,
    "vrep": 0.52, "rout": 4.2e6, "i0": 5e-6, "vlogic": SUPPLY / 2,
}


def sequence():
    """The tester's cycles: reset, writes of every bit and setting, writes with we low, a reset in the middle."""
    steps = [Step("power-up reset", d=0x0ff, we=True, reset=True),
             Step("we low after reset", d=0x000)]
    steps += [Step(f"walking one on d[{bit}]", d=1 << bit, we=True) for bit in range(BITS)]
    steps += [Step(f"walking zero on d[{bit}]", d=(1 << BITS) - 1 ^ 1 << bit, we=True) for bit in range(BITS)]
    for setting, code in enumerate([63, 0, 21, 42, 1, 40, 62, 31]):
        steps.append(Step(f"code {code} in setting {setting}", d=word(code, setting), we=True))
    steps += [Step("we low, d all zeros", d=0x000),
              Step("we low, d inverted", d=word(31, 7) ^ (1 << BITS) - 1),
              Step("we low, no clock", d=word(40, 5), clock=False),
              Step("no clock, we high", d=word(40, 5), we=True, clock=False),
              Step("reset during a write", d=word(17, 2), we=True, reset=True),
              Step("we low after the second reset", d=word(17, 2)),
              Step("code 40 in setting 5", d=word(40, 5), we=True),
              Step("code 40 in setting 6", d=word(40, 6), we=True)]
    return steps


def waveforms(steps):
    """PWL points of every tester pin, with 1 ns edges, and the check time of each step.

    In each cycle d and we change at its start, a reset pulse runs from 20 to 130 ns, the clock rises
    at 100 ns and falls at 150 ns, and the check falls at 190 ns."""
    levels = {"clk": 0, "rst_n": 1, "we": 0} | {f"d{bit}": 0 for bit in range(BITS)}
    points = {name: [(0.0, level)] for name, level in levels.items()}

    def move(name, time, level):
        if levels[name] != level:
            points[name] += [(time, levels[name]), (time + EDGE, level)]
            levels[name] = level

    checks = []
    for index, step in enumerate(steps):
        start = OFFSET + index * PERIOD
        move("we", start, int(step.we))
        for bit in range(BITS):
            move(f"d{bit}", start, step.d >> bit & 1)
        if step.reset:
            move("rst_n", start + 20e-9, 0)
            move("rst_n", start + 130e-9, 1)
        if step.clock:
            move("clk", start + 100e-9, 1)
            move("clk", start + 150e-9, 0)
        checks.append(start + 190e-9)
    return points, checks


def deck(points, stop):
    drives = []
    for name, pairs in points.items():
        pwl = " ".join(f"{time:.4g} {level * SUPPLY:g}" for time, level in pairs)
        drives.append(f"v{name} drive_{name} 0 pwl({pwl})\nr{name} drive_{name} {name} 1k")
    data = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    digital_in = " ".join(f"x_{name}" for name in ["clk", "rst_n", "we"] + data.split())
    digital_out = " ".join(f"x_q{bit}" for bit in reversed(range(BITS)))
    levels_out = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    pins = [f"t{bit}" for bit in range(6)] + [f"r{bit}" for bit in range(3)]
    wires = "\n".join(f"rq{bit} q{bit} {pin} 1k" for bit, pin in enumerate(pins))
    model = " ".join(f"{name}={value:.6g}" for name, value in PARAMETERS.items())
    return f"""* logic: trim register under d_cosim, its q on the pins of one sink model
.temp {TEMPERATURE:g}
.model register d_cosim simulation="ivlng" sim_args=["sb_trim_reg"]
.model to_bits adc_bridge in_low={SUPPLY / 2:g} in_high={SUPPLY / 2:g}
.model to_levels dac_bridge out_low=0 out_high={SUPPLY:g} out_undef={SUPPLY / 2:g} t_rise=1n t_fall=1n
.model sink sb_model {model}

{chr(10).join(drives)}

abits [clk rst_n we {data}] [{digital_in}] to_bits
aregister [{digital_in}] [{digital_out}] register
alevels [{digital_out}] [{levels_out}] to_levels
{wires}

vcol col 0 {COLUMN:g}
nsink col 0 {' '.join(pins)} sink

.control
pre_osdi sb_model.osdi
tran 1n {stop:.6g}
let sink = -i(vcol)
set wr_singlescale
set wr_vecnames
wrdata logic.txt sink
.endc
.end
"""


def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{what} failed with exit {result.returncode}: {(result.stdout + result.stderr)[-600:]}")
    return result.stdout


def reset_test(folder):
    """unknown_outputs and reset_mismatches of the Icarus reset test. Its own failure is a figure, not a crash."""
    run(["iverilog", "-g2012", "-o", "reset_test", str(RTL), str(RESET_TEST)], folder, "reset_build")
    result = subprocess.run(["vvp", "-n", "reset_test"], cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    for name in ("reset_checks", "unknown_outputs", "reset_mismatches"):
        if name not in figures:
            raise RecordError(f"the reset test printed no {name} (exit {result.returncode})")
    failed = figures["unknown_outputs"] + figures["reset_mismatches"] > 0
    if failed != (result.returncode != 0):
        raise RecordError(f"the reset test exited {result.returncode} with {figures}")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    steps = sequence()
    points, checks = waveforms(steps)
    stop = checks[-1] + 10e-9
    try:
        figures = reset_test(folder)
        run(["iverilog", "-g2012", "-o", "sb_trim_reg", str(RTL)], folder, "register_build")
        run(["openvaf", str(MODEL), "-o", "sb_model.osdi"], folder, "model_build")
        (folder / "logic.sp").write_text(deck(points, stop))
        (folder / "logic.txt").unlink(missing_ok=True)
        log = run(["ngspice", "-b", "logic.sp"], folder, "ngspice")
        # d_cosim reports a missing simulator or a port-count mismatch only as a code-model message
        errors = [line for line in log.splitlines()
                  if line.lower().lstrip().startswith("error") or re.match(r"\s*Instance: .* Message: ", line)]
        if errors:
            raise RecordError(f"ngspice: {errors[0]}")
        table = read_table(folder / "logic.txt")
        count, failures = compare(steps, checks, table["time"], table["sink"], PARAMETERS, COLUMN, TEMPERATURE)
    except RecordError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for message in failures:
        print(f"logic: mismatch, {message}")
    print(f"checks = {count}")
    print(f"failures = {len(failures) + figures['reset_mismatches']}")
    for name in ("unknown_outputs", "reset_mismatches", "reset_checks"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
