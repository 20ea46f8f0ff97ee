"""Register bench: the whole macro at the typical corner through sb_trim_reg, from reset to the row-select steps."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, columns_like, read_table  # noqa: E402
from measure.register import BITS, CODE_BITS, RESET_CODE, RESET_SETTING, split, word  # noqa: E402
from measure.settle import recovery  # noqa: E402
from measure.spread import CURRENT_WINDOW  # noqa: E402

RTL = ROOT / "rtl" / "sb_trim_reg.sv"
COLUMNS = 16
PINS = [f"t{bit}" for bit in range(CODE_BITS)] + [f"r{bit}" for bit in range(BITS - CODE_BITS)]

# the tester's write, and the nominal step of one range setting
WRITTEN_CODE, WRITTEN_SETTING = 40, 6
SETTING_STEP = 1.088

# sequence, in seconds
# The tester writes the register during power-up, while the replica filter is still bypassed, as the
# datasheet asks. A write after the bypass has ended settles with the filter's 4.4 us time constant.
RAMP = 1e-6
RESET_END = 1.2e-6
WRITE = 1.5e-6
WRITTEN = 9e-6
WINDOW = 200e-9
EDGE = 2e-9
STEP_FALL, STEP_RISE, STEP_END = 0.0, 700e-9, 1300e-9



def times():
    """Times of the sequence: the write's clock edge, the reset pins' reading, the written reading's end
    and the two row-select edges."""
    return {"write": WRITE, "reset_reading": WRITE - 100e-9, "written_reading": WRITTEN,
            "fall": WRITTEN + STEP_FALL, "rise": WRITTEN + STEP_RISE, "stop": WRITTEN + STEP_END}


def pwl(points, supply):
    return "pwl(" + " ".join(f"{time:.6g} {level * supply:.6g}" for time, level in points) + ")"


def edge(time, before, after):
    return [(time, before), (time + EDGE, after)]


def macro(header, netlist, supply, pixel_supply, selects, fd_a, fd_b, pins, ramp=None):
    """The macro with its 16 pixel columns and ammeters; pins is the text that drives t0 .. r2, and
    ramp, where given, the time the supply takes to rise from 0."""
    columns = "\n".join(f"xcolumn{k} wire{k} rsa rsb fda fdb vpix pixel_column\nvm{k} wire{k} col{k} 0"
                        for k in range(COLUMNS))
    ports = " ".join(f"col{k}" for k in range(COLUMNS))
    return f""".include {header}
.include {netlist}
.include {ROOT}/cells/screenbias.spice
.include {ROOT}/benches/bias_guess.sp
.include {ROOT}/benches/pixel_column.sp
vsup vdd 0 {supply:g}{f" pwl(0 0 {ramp:g} {supply:g})" if ramp else ""}
vpixel vpix 0 {pixel_supply:g}
{pins}
xdut vdd 0 {ports} {' '.join(PINS)} screenbias
vfda fda 0 {fd_a}
vfdb fdb 0 {fd_b}
vsela sela 0 {selects[0]}
vselb selb 0 {selects[1]}
voffa sela_drive sela 0
voffb selb_drive selb 0
rsela sela_drive rsa 200
rselb selb_drive rsb 200
{columns}
"""


def level_search(header, netlist, supply, pixel_supply):
    """Deck that finds the floating-diffusion levels at the written code, pins held by sources as on a
    tester, and then reads the bank mean at the reset code with row A selected."""
    code, setting = split(word(WRITTEN_CODE, WRITTEN_SETTING))
    bits = [code >> bit & 1 for bit in range(CODE_BITS)] + [setting >> bit & 1 for bit in range(BITS - CODE_BITS)]
    pins = "\n".join(f"v{pin} drive_{pin} 0 {bit * supply:g}\nr{pin} drive_{pin} {pin} 1k" for pin, bit in zip(PINS, bits))
    reset_code, reset_setting = split(word(RESET_CODE, RESET_SETTING))
    reset_bits = [reset_code >> bit & 1 for bit in range(CODE_BITS)]
    reset_bits += [reset_setting >> bit & 1 for bit in range(BITS - CODE_BITS)]
    to_reset = "\n".join(f"alter v{pin} dc = {bit * supply:g}" for pin, bit in zip(PINS, reset_bits))
    mean = " + ".join(f"i(vm{k})" for k in range(COLUMNS))
    body = macro(header, netlist, supply, pixel_supply, (f"{pixel_supply:g}", "0"), 2.0, 1.5, pins)
    return f"""* register: floating-diffusion levels for the row-select steps at the written code
{body}
.control
set level = 2.0
repeat 6
  alter vfda dc = $level
  op
  let next = $level + (0.9 - v(wire0)) / 0.8
  set level = "$&next"
end
echo "fd_a_v = $level"
alter vfda dc = $level
alter voffa dc = -4
alter voffb dc = 4
set level = 1.5
repeat 6
  alter vfdb dc = $level
  op
  let next = $level + (0.45 - v(wire0)) / 0.8
  set level = "$&next"
end
echo "fd_b_v = $level"

* the bank at the reset code, row A selected
alter vfdb dc = $level
alter voffa dc = 0
alter voffb dc = 0
{to_reset}
op
let reset_mean = ({mean}) / {COLUMNS}
echo "reset_mean_a = $&reset_mean"
.endc
.end
"""


def transient(header, netlist, supply, pixel_supply, fd_a, fd_b):
    """Deck of the run through the register: reset, settle, write, settle, then the row-select steps."""
    at = times()
    signals = {
        "clk": [(0, 0)] + edge(at["write"], 0, 1) + edge(at["write"] + 50e-9, 1, 0),
        # pulsed after t = 0, because Icarus sees no falling edge on a reset that starts low
        "rst_n": [(0, 1)] + edge(10e-9, 1, 0) + edge(RESET_END, 0, 1),
        "we": [(0, 0)] + edge(at["write"] - 50e-9, 0, 1) + edge(at["write"] + 100e-9, 1, 0),
    }
    value = word(WRITTEN_CODE, WRITTEN_SETTING)
    for bit in range(BITS):
        level = value >> bit & 1
        signals[f"d{bit}"] = [(0, 0)] + edge(at["write"] - 50e-9, 0, level) + edge(at["write"] + 100e-9, level, 0)
    drives = "\n".join(f"v{name} drive_{name} 0 {pwl(points, supply)}\nr{name} drive_{name} {name} 1k"
                       for name, points in signals.items())
    data = [f"d{bit}" for bit in reversed(range(BITS))]
    inputs = ["clk", "rst_n", "we"] + data
    outputs = [f"q{bit}" for bit in reversed(range(BITS))]
    pins = f"""{drives}
abits [{' '.join(inputs)}] [{' '.join('x_' + name for name in inputs)}] to_bits
aregister [{' '.join('x_' + name for name in inputs)}] [{' '.join('x_' + name for name in outputs)}] trim_register
alevels [{' '.join('x_' + name for name in outputs)}] [{' '.join(outputs)}] to_levels
""" + "\n".join(f"rq{bit} q{bit} {pin} 1k" for bit, pin in enumerate(PINS))

    select_a = pwl([(0, 1)] + edge(at["fall"], 1, 0) + edge(at["rise"] + EDGE, 0, 1), pixel_supply)
    select_b = pwl([(0, 0)] + edge(at["fall"] + EDGE, 0, 1) + edge(at["rise"], 1, 0), pixel_supply)
    body = macro(header, netlist, supply, pixel_supply, (select_a, select_b), fd_a, fd_b, pins, RAMP)
    currents = " ".join(f"i(vm{k})" for k in range(COLUMNS))
    return f"""* register: the macro's trim pins driven by sb_trim_reg under d_cosim
.model trim_register d_cosim simulation="ivlng" sim_args=["sb_trim_reg"]
.model to_bits adc_bridge in_low={supply / 2:g} in_high={supply / 2:g}
.model to_levels dac_bridge out_low=0 out_high={supply:g} t_rise=2n t_fall=2n
{body}
.control
tran 0.5n {at['stop']:.6g} 0 1n
set wr_singlescale
set wr_vecnames
wrdata register.txt v(rsa) v(rsb) {' '.join(f'v({pin})' for pin in PINS)} {currents}
.endc
.end
"""


def expected_ratio(code=WRITTEN_CODE, setting=WRITTEN_SETTING):
    """Bank mean after the write over the mean at reset, from the DAC's units and the range step."""
    return (72 + code) / (72 + RESET_CODE) * SETTING_STEP ** (setting - RESET_SETTING)


def bank_mean(time, currents, end):
    """Bank mean in A over the reading window that ends at end, and its drift over that window as a share."""
    inside = (time >= end - WINDOW) & (time <= end)
    if inside.sum() < 10:
        raise RecordError(f"the reading window before {end * 1e9:.0f} ns holds too few points")
    mean = np.mean([values[inside] for _, values in currents], axis=0)
    window_time = time[inside]
    average = np.trapezoid(mean, window_time) / (window_time[-1] - window_time[0])
    if not CURRENT_WINDOW[0] <= average <= CURRENT_WINDOW[1]:
        raise RecordError(f"bank mean {average * 1e6:.3f} uA before {end * 1e9:.0f} ns lies outside 2 to 12 uA, "
                          "so the macro is not running")
    half = window_time < end - WINDOW / 2
    drift = (mean[~half].mean() - mean[half].mean()) / average
    return float(average), float(drift)


def pin_word(table, at, supply):
    """The register word that the trim pins carry at a time, each pin read against half the supply."""
    value = 0
    for bit, pin in enumerate(PINS):
        level = np.interp(at, table["time"], table[f"v({pin})"])
        if abs(level - supply / 2) < 0.3 * supply:
            raise RecordError(f"pin {pin} sits at {level:.3f} V at {at * 1e9:.0f} ns, neither low nor high")
        value |= int(level > supply / 2) << bit
    return value


def figures(table, supply, reset_mean):
    """Figures of the run; reset_mean is the bank mean in A at the reset code from the operating point."""
    at = times()
    time = table["time"]
    if time[-1] < at["stop"] - 1e-9:
        raise RecordError(f"the record ends at {time[-1] * 1e9:.0f} ns, before the row-select steps are done")
    currents = columns_like(table, "i(vm")
    if len(currents) != COLUMNS:
        raise RecordError(f"the record has {len(currents)} sink currents, not {COLUMNS}")
    if not CURRENT_WINDOW[0] <= reset_mean <= CURRENT_WINDOW[1]:
        raise RecordError(f"bank mean {reset_mean * 1e6:.3f} uA at the reset code lies outside 2 to 12 uA, "
                          "so the macro is not running")
    written_mean, written_drift = bank_mean(time, currents, at["written_reading"])
    reset_code, reset_setting = split(pin_word(table, at["reset_reading"], supply))
    written_code, written_setting = split(pin_word(table, at["written_reading"], supply))
    if (reset_code, reset_setting) != (RESET_CODE, RESET_SETTING):
        raise RecordError(f"the pins carry code {reset_code} in setting {reset_setting} after reset, "
                          f"not {RESET_CODE} in setting {RESET_SETTING}, so the reading at reset is not the register's")
    ratio = written_mean / reset_mean

    # the row-select steps, from just before the first edge
    steps = time >= at["fall"] - WINDOW
    settled = recovery(time[steps], table["v(rsa)"][steps], table["v(rsb)"][steps],
                       [(name, values[steps]) for name, values in currents])
    return {
        "reset_mean_ua": reset_mean * 1e6,
        "written_mean_ua": written_mean * 1e6,
        "ratio": ratio,
        "expected_ratio": expected_ratio(),
        "write_error_pct": abs(ratio / expected_ratio() - 1) * 100,
        "written_drift_pct": written_drift * 100,
        "reset_pins_code": reset_code,
        "reset_pins_setting": reset_setting,
        "written_pins_code": written_code,
        "written_pins_setting": written_setting,
    } | settled


def ngspice(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    # d_cosim reports a missing simulator or a port-count mismatch only as a code-model message
    errors = [line for line in log.splitlines()
              if line.strip().lower().startswith("error") or re.match(r"\s*Instance: .* Message: ", line)]
    if run.returncode != 0 or errors:
        raise RecordError(f"ngspice ended with {run.returncode} on {name}.sp: {errors[:3]}")
    return log


def echoed(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"the level search printed no single {name}")
    return float(found[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    pixel_supply = float(os.environ["SIGNOFF_VPIX"])
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", "sb_trim_reg", str(RTL)], cwd=folder,
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise RecordError(f"the Icarus build failed: {build.stderr[-600:]}")
        log = ngspice(level_search(header, netlist, supply, pixel_supply), folder, "levels")
        fd_a, fd_b, reset_mean = echoed(log, "fd_a_v"), echoed(log, "fd_b_v"), echoed(log, "reset_mean_a")
        (folder / "register.txt").unlink(missing_ok=True)
        ngspice(transient(header, netlist, supply, pixel_supply, fd_a, fd_b), folder, "register")
        result = {"fd_a_v": fd_a, "fd_b_v": fd_b} | figures(read_table(folder / "register.txt"), supply, reset_mean)
    except (RecordError, KeyError) as error:
        print(f"register: {error!r}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
