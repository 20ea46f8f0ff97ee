"""Model bench: the sink model's parameters from block benches at the corner, then the model against the macro."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.model import (CODES, NOMINAL, SETTINGS, range_factors, sink_fit, temperature_fit,  # noqa: E402
                           unit_current, worst_error)
from measure.records import RecordError, columns_like, read_table  # noqa: E402

COLUMNS = 16
TEMPERATURES = (-20.0, 27.0, 85.0)
MIDDLE_CODE = 32

# The DAC bench reads every ninth code (0, 9 .. 63). Each code change costs a gmin stepping run
# (doc/notes/model_fit.rst), and the comparison with the macro checks every code anyway.
DAC_CODES = np.arange(0, CODES, 9)

# Columns 0 to 4, 5 to 10 and 11 to 15 are held at the three column voltages at once. At DC the
# sinks share only the gate line, which the OTA holds, so one sweep serves all three.
HOLDS = {"low": (0.45, range(0, 5)), "mid": (0.675, range(5, 11)), "high": (0.9, range(11, 16))}

# Newton fails at most code changes on the DAC's unit stacks and falls back to gmin stepping. A
# short itl2 reaches the fallback sooner, and KLU factors the large matrix faster. Neither option
# touches the tolerances.
OPTIONS = ".options itl2=12 klu"


def pins(supply):
    """The code and range sources and their bit levels, each bit through a driver resistance."""
    lines = [
        "* the quarter offset keeps floor() away from the integer edges of a sweep",
        ".func binary(x, weight) {floor((x + 0.25) / weight) - 2 * floor((x + 0.25) / (2 * weight))}",
        f"vcode code 0 {MIDDLE_CODE}",
        f"vrange range 0 {NOMINAL}",
    ]
    for bit in range(6):
        lines.append(f"bt{bit} drive_t{bit} 0 v = {supply} * binary(v(code), {2 ** bit})")
        lines.append(f"rt{bit} drive_t{bit} t{bit} 1k")
    for bit in range(3):
        lines.append(f"br{bit} drive_r{bit} 0 v = {supply} * binary(v(range), {2 ** bit})")
        lines.append(f"rr{bit} drive_r{bit} r{bit} 1k")
    return "\n".join(lines)


def dac_deck(header, netlist, supply, corner_temp):
    sweeps = []
    for temperature in TEMPERATURES:
        sweeps += [f"option temp={temperature:g}", f"dc vcode 0 63 {DAC_CODES[1]}",
                   f"wrdata dac_{temperature:g}.txt i(vrepm) v(iout)", "destroy all"]
    sweeps += [f"option temp={corner_temp:g}", f"alter vcode dc={MIDDLE_CODE}", "dc vrange 0 7 1",
               "wrdata dac_range.txt i(vrepm)"]
    return f"""* model: sb_ref feeding sb_dac into a diode-connected sink, over the codes and range settings
.include {header}
.include {netlist}
.include {ROOT}/cells/sb_sink.spice
{OPTIONS}

vsup vdd 0 {supply}
xref vdd 0 pbias nbias r0 r1 r2 sb_ref
xnbias_load 0 nbias 0 0 sg13_lv_nmos w=16u l=2u
xcpbias pbias 0 cparasitic c=20f
{pins(supply)}

xdac vdd 0 pbias t0 t1 t2 t3 t4 t5 iout dacline dacline sb_dac
xrep iout iout vrep sb_sink
vrepm vrep 0 0

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(sweeps)}
.endc
.end
"""


def sink_deck(header, netlist, supply):
    ports = " ".join(f"col{k}" for k in range(COLUMNS))
    columns = "\n".join(f"rcol{k} hold wire{k} 1k\nvm{k} wire{k} col{k} 0" for k in range(COLUMNS))
    names = " ".join(f"i(vm{k}) v(col{k})" for k in range(COLUMNS))
    return f"""* model: sb_core with its replica fed 5.0 uA, every column swept from 0.45 to 0.9 V
.include {header}
.include {netlist}

vsup vdd 0 {supply}

* OTA bias from a 2.5 uA diode, as sb_ref's constant-gm diode gives it
ibias vdd nb 2.5u
xnb nb nb 0 0 sg13_lv_nmos w=4u l=2u

* replica feed through a PMOS mirror, its own current measured
iref pd 0 5u
xpd pd pd vdd vdd sg13_lv_pmos w=4u l=4u
xpc feed pd vdd vdd sg13_lv_pmos w=4u l=4u
rfeed feed fed 1k
vfeed fed rep 0

xdut vdd 0 nb rep line line {ports} sb_core
vhold hold 0 0.675
{columns}

.control
set wr_singlescale
set wr_vecnames
dc vhold 0.45 0.9 0.05
wrdata sink.txt i(vfeed) v(rep) {names}
.endc
.end
"""


def compare_deck(header, netlist, supply, card):
    ports = " ".join(f"col{k}" for k in range(COLUMNS))
    columns, models = [], []
    for label, (volts, members) in HOLDS.items():
        columns.append(f"vhold_{label} hold_{label} 0 {volts}")
        for k in members:
            columns.append(f"rcol{k} hold_{label} wire{k} 1k\nvm{k} wire{k} col{k} 0")
        models.append(f"rmodel_{label} hold_{label} model_wire_{label} 1k\n"
                      f"vmodel_{label} model_wire_{label} model_col_{label} 0\n"
                      f"nmodel_{label} model_col_{label} 0 t0 t1 t2 t3 t4 t5 r0 r1 r2 sb_column")
    names = " ".join([f"i(vm{k})" for k in range(COLUMNS)] + [f"i(vmodel_{label})" for label in HOLDS])
    return f"""* model: the macro on transistors beside the sink model, over the codes and range settings
.include {header}
.include {netlist}
.include {ROOT}/cells/screenbias.spice
.include {ROOT}/benches/bias_guess.sp
.include {card}
{OPTIONS}

vsup vdd 0 {supply}
{pins(supply)}
xdut vdd 0 {ports} t0 t1 t2 t3 t4 t5 r0 r1 r2 screenbias
{chr(10).join(columns)}

* the model, one instance at each column voltage
{chr(10).join(models)}

.control
pre_osdi sb_model.osdi
set wr_singlescale
set wr_vecnames
dc vcode 0 63 1
wrdata compare_codes.txt {names}
destroy all
alter vcode dc={MIDDLE_CODE}
dc vrange 0 7 1
wrdata compare_range.txt {names}
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in batch mode. A crash, an error line or a missing record fails."""
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {name} took {after.ru_utime - before.ru_utime:.1f} s of CPU", file=sys.stderr)
    if result.returncode != 0:
        raise RecordError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered or "aborted" in lowered or "no convergence" in lowered:
            raise RecordError(f"{name}: {line.strip()}")


def sweep(folder, record, column, count):
    table = read_table(folder / record)
    if column not in table:
        raise RecordError(f"{record} has no column {column}")
    if table[column].size != count:
        raise RecordError(f"{record} holds {table[column].size} points, not {count}")
    return table


def compile_model(folder):
    result = subprocess.run(["openvaf", str(ROOT / "model" / "sb_model.va"), "-o", str(folder / "sb_model.osdi")],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sb_model.osdi").is_file():
        raise RecordError("openvaf did not compile model/sb_model.va")


def fit(folder, header, netlist, supply, corner_temp):
    """Model parameters from the DAC and sink block benches at this corner."""
    simulate(folder, "dac", dac_deck(header, netlist, supply, corner_temp))
    units = []
    for temperature in TEMPERATURES:
        table = sweep(folder, f"dac_{temperature:g}.txt", "i(vrepm)", DAC_CODES.size)
        units.append(unit_current(DAC_CODES, table["i(vrepm)"]))
    parameters = temperature_fit(TEMPERATURES, units)
    parameters |= range_factors(sweep(folder, "dac_range.txt", "i(vrepm)", SETTINGS)["i(vrepm)"])

    simulate(folder, "sink", sink_deck(header, netlist, supply))
    table = sweep(folder, "sink.txt", "i(vfeed)", 10)
    feed = table["i(vfeed)"]
    currents = columns_like(table, "i(vm")
    voltages = columns_like(table, "v(col")
    if len(currents) != COLUMNS or len(voltages) != COLUMNS:
        raise RecordError("sink.txt does not hold every column")
    parameters |= sink_fit(np.concatenate([values for _, values in voltages]),
                           np.concatenate([values / feed for _, values in currents]))
    parameters["vlogic"] = supply / 2
    return parameters, {"vrep_replica_v": float(table["v(rep)"][0])}


def card(parameters):
    order = ["iu27", "tc1", "tc2"] + [f"k{setting}" for setting in range(SETTINGS)] + ["vrep", "rout", "vlogic"]
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in order)
    return f".model sb_column sb_model {values}\n"


def compare(folder, header, netlist, supply, card_path):
    """err_pct of the model against every sink, over the codes at setting 4 and the settings at code 32."""
    simulate(folder, "compare", compare_deck(header, netlist, supply, card_path))
    figures = {}
    for record, count, figure in (("compare_codes.txt", CODES, "err_code_pct"),
                                  ("compare_range.txt", SETTINGS, "err_range_pct")):
        table = sweep(folder, record, "i(vm0)", count)
        worst, where = -1.0, None
        for label, (volts, members) in HOLDS.items():
            model = table.get(f"i(vmodel_{label})")
            if model is None:
                raise RecordError(f"{record} has no model current at {volts} V")
            for k in members:
                error, step = worst_error(model, table[f"i(vm{k})"])
                if error > worst:
                    worst, where = error, step
        figures[figure] = worst
        figures[figure.replace("_pct", "_at")] = where
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    try:
        compile_model(folder)
        parameters, extra = fit(folder, header, netlist, supply, corner_temp)
        card_path = folder / "sb_model.mod"
        card_path.write_text(card(parameters))
        figures = compare(folder, header, netlist, supply, card_path)
    except RecordError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice and openvaf used {used.ru_utime + used.ru_stime:.1f} s of CPU", file=sys.stderr)
    figures["err_pct"] = max(figures["err_code_pct"], figures["err_range_pct"])
    figures |= {
        "iu27_na": parameters["iu27"] * 1e9,
        "tc1_ppm": parameters["tc1"] * 1e6,
        "tc2_ppm": parameters["tc2"] * 1e6,
        "vrep_v": parameters["vrep"],
        "rout_mohm": parameters["rout"] * 1e-6,
    } | {name: parameters[name] for name in (f"k{setting}" for setting in range(SETTINGS))} | extra
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
