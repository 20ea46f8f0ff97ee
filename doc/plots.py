"""Datasheet plots and tables: python doc/plots.py RUN_FOLDER DRIFT_FOLDER RUN_NAME BEFORE_FOLDER BEFORE_NAME."""

import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, columns_like, read_table  # noqa: E402
from measure.supply import worst_curve  # noqa: E402

DOC = ROOT / "doc"
SIZE = (5.6, 3.4)
SUPPLIES = ("1.08", "1.20", "1.32")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)


def model_curve(run):
    table = read_table(run / "spec" / "model" / "tt" / "compare_codes.txt")
    codes = table[next(iter(table))]
    holds = {"low": (0.45, range(0, 5)), "mid": (0.675, range(5, 11)), "high": (0.9, range(11, 16))}
    figure, axis = plt.subplots(figsize=SIZE)
    for label, (volts, members) in holds.items():
        sinks = np.mean([np.abs(table[f"i(vm{k})"]) for k in members], axis=0)
        line, = axis.plot(codes, np.abs(table[f"i(vmodel_{label})"]) * 1e6, linewidth=1, label=f"model, {volts} V")
        axis.plot(codes[::3], sinks[::3] * 1e6, "o", markersize=3, color=line.get_color(),
                  label=f"transistors, {volts} V")
    axis.set_xlabel("trim code (setting 4)")
    axis.set_ylabel("sink current (uA)")
    axis.legend(fontsize=7)
    save(figure, "current_code.png")


def recovery_waveform(run):
    table = read_table(run / "spec" / "bank" / "tt" / "bank.txt")
    time = table["time"] * 1e9
    figure, (select, current) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.2), height_ratios=(1, 2))
    select.plot(time, table["v(rsa)"], label="row A")
    select.plot(time, table["v(rsb)"], label="row B")
    select.set_ylabel("select (V)")
    select.legend(loc="right", fontsize=8)
    for _, values in columns_like(table, "i(vm"):
        current.plot(time, values * 1e6, linewidth=0.7)

    # the 1% band around each row's final current
    mean = np.mean([values for _, values in columns_like(table, "i(vm")], axis=0) * 1e6
    half = table["v(rsa)"].max() / 2
    edges = np.flatnonzero(np.diff(np.sign(table["v(rsa)"] - half)))
    bounds = [0, *edges, len(time) - 1]
    for start, stop in zip(bounds, bounds[1:]):
        final = mean[np.searchsorted(time, time[stop] - 5) - 1]
        for edge in (1.01, 0.99):
            current.hlines(final * edge, time[start], time[stop], color="grey", linestyle=":", linewidth=0.8)
    current.set_ylim(mean[-1] * 0.9, mean[-1] * 1.1)
    current.set_xlabel("time (ns)")
    current.set_ylabel("sink current (uA)")
    save(figure, "recovery_tt.png")


def column_voltage(run):
    table = read_table(run / "spec" / "rout" / "tt" / "rout.txt")
    figure, axis = plt.subplots(figsize=SIZE)
    for _, values in columns_like(table, "i(vm"):
        axis.plot(table["v-sweep"], values * 1e6, linewidth=0.8)
    axis.set_xlabel("column voltage (V)")
    axis.set_ylabel("sink current (uA)")
    save(figure, "current_column_voltage.png")


def supply_records(run):
    """Frequency and the worst sink's change per volt of vdd in percent, from a run's supply bench at tt."""
    folder = run / "spec" / "supply" / "tt"
    table = read_table(folder / "supply_ac.txt")
    live = read_table(folder / "supply_op.txt")
    sinks = [table[f"i{k}"] for k in range(16)]
    dc = [values[0] for _, values in columns_like(live, "i(vm")]
    return table["frequency"], worst_curve(sinks, dc)


def supply_curve(run, before, names):
    figure, axis = plt.subplots(figsize=SIZE)
    for folder, label, style in ((before, names[1], "--"), (run, names[0], "-")):
        frequency, curve = supply_records(folder)
        axis.loglog(frequency, curve, style, label=label)
    axis.axhline(20, color="grey", linestyle=":", linewidth=0.8, label="supply_rejection limit")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("worst sink current change (%/V)")
    axis.legend(fontsize=7)
    save(figure, "supply_rejection.png")


def noise_spectrum(run, before, names):
    figure, axis = plt.subplots(figsize=SIZE)
    for folder, label, style in ((before, names[1], "--"), (run, names[0], "-")):
        table = read_table(folder / "spec" / "linenoise" / "tt" / "linenoise_line.txt")
        axis.loglog(table["frequency"], table["line"] * 1e9, style, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gate line noise (nV/rtHz)")
    axis.legend(fontsize=7)
    save(figure, "line_noise.png")


def temperature(drift):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in ("tt", "ss_1v08_m20c", "ff_1v32_85c"):
        folders = sorted((drift / corner / "spec" / "drift").glob("*"))
        if len(folders) != 1:
            raise RecordError(f"expected one drift run at {corner}, found {len(folders)}")
        for supply, style in zip(SUPPLIES, (":", "-", "--")):
            table = read_table(folders[0] / f"drift_{supply}.txt")
            axis.plot(table["temp-sweep"], table["mean"] * 1e6, style, label=f"{corner.split('_')[0]} {supply} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("bank mean (uA)")
    axis.legend(fontsize=7, ncol=3)
    save(figure, "current_temperature.png")


CORNERS = ("tt", "ss_1v08_m20c", "ff_1v32_85c", "ss_rbcs_27c", "ff_rwcs_27c", "sf_rbcs_27c", "ff_rtyp_27c")
SHORT = ("tt", "ss", "ff", "ss rbcs", "ff rwcs", "sf rbcs", "ff rtyp")


def corner_values(run):
    """{row: {corner: [values]}} and each row's unit, from the run's values.csv."""
    found, units = {}, {}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0].rstrip(",")
            if entry["value"] == "":
                raise RecordError(f"row {entry['row']} has no value at {entry['where']}")
            found.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
            units[entry["row"]] = entry["unit"]
    if not found:
        raise RecordError("values.csv holds no rows")
    return found, units


def pooled_matching(run):
    """Sigma over mean of all 160 sinks of the ten match samples, and the largest per-bank sigma, in percent."""
    samples = sorted((run / "spec" / "match").glob("tt_sample_*"))
    if len(samples) != 10:
        raise RecordError(f"expected ten match samples, found {len(samples)}")
    banks = [np.array([values[0] for _, values in columns_like(read_table(folder / "match.txt"), "i(vm")])
             for folder in samples]
    pooled = np.concatenate(banks)
    if pooled.size != 160:
        raise RecordError(f"the match samples hold {pooled.size} sinks, not 160")
    return pooled.std(ddof=1) / pooled.mean() * 100, max(bank.std(ddof=1) / bank.mean() * 100 for bank in banks)


def drift_rows(drift):
    """Bank mean at each temperature end and supply against the trimmed value, in percent, per corner."""
    rows = []
    for corner in ("tt", "ss_1v08_m20c", "ff_1v32_85c"):
        folder = next((drift / corner / "spec" / "drift").glob("*"))
        figures = dict(line.split(" = ") for line in (folder / "command.log").read_text().splitlines()
                       if " = " in line)
        label = {"tt": "tt", "ss_1v08_m20c": "ss MOS, wcs passives", "ff_1v32_85c": "ff MOS, bcs passives"}[corner]
        cells = [label, figures["code"], figures["range"], f"{float(figures['trimmed_ua']):.3f}"]
        cells += [f"{float(figures[f'{end}_pct_{supply}']):+.1f}" for supply in ("108", "120", "132")
                  for end in ("cold", "hot")]
        rows.append(cells)
    return rows


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


# where each bench's figure comes from
MACRO = "extracted core and DAC, sb_ref schematic"
SOURCE = {"refloop": "sb_ref schematic", "dacloop": MACRO, "model": "model against the " + MACRO,
          "logic": "RTL with the model (ngspice and Icarus)", "flow": "routed register (OpenROAD)",
          "register": MACRO + ", register in Icarus", "otablock": "sb_ota schematic, block bench"}


def limits():
    """{row: (limit text, bench)} from the project's configuration and the locked limits it includes."""
    found = {}
    for path in (ROOT / "signoff" / "screenbias.limits.toml", ROOT / "signoff" / "screenbias.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            bound = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
            if spec.get("stretch"):
                bound += " (stretch)"
            found[spec["name"]] = (bound, spec["figure"].split(".")[0])
    return found


def figure_tables(run, drift, name):
    values, units = corner_values(run)
    bounds = limits()
    rows = []
    for row, by_corner in values.items():
        if row not in bounds:
            raise RecordError(f"row {row} is in the run but not in the configuration")
        bound, bench = bounds[row]
        cells = [row.replace("_", " "), bound, units[row] or "-", SOURCE.get(bench, MACRO)]
        for corner in CORNERS:
            found = by_corner.get(corner)
            cells.append("-" if not found else f"{(min(found) if row in LOWER else max(found)):.4g}")
        rows.append(cells)
    pooled, per_bank = pooled_matching(run)
    text = [f".. Generated by doc/plots.py from the records of {name}. Do not edit.", ""]
    text += ["Figures at each corner", "^^^^^^^^^^^^^^^^^^^^^^", ""]
    text += rst_table(["row", "limit", "unit", "source", *SHORT], rows)
    text += ["", f"Matching over ten instances at tt: the largest per-bank sigma is {per_bank:.3f}%, and the",
             f"sigma of all 160 sinks around their common mean is {pooled:.3f}%.", ""]
    text += ["Drift after the trim at 27 C", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^", ""]
    header = ["process", "code", "setting", "trimmed (uA)"]
    header += [f"{end} C, {supply} V (%)" for supply in ("1.08", "1.2", "1.32") for end in ("-20", "85")]
    text += rst_table(header, drift_rows(drift))
    (DOC / "datasheet_figures.rst").write_text("\n".join(text) + "\n")


# rows whose worst value is their smallest
LOWER = {"trim_high", "trim_high_crossed", "trim_monotonic", "trim_monotonic_crossed", "phase_margin",
         "ref_loops_pm", "dac_loop_pm", "buffer_loop_pm", "flow_setup", "flow_hold"}


def main():
    if len(sys.argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    run, drift, name, before, before_name = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3], Path(sys.argv[4]), sys.argv[5]
    try:
        figure_tables(run, drift, name)
        supply_curve(run, before, (name, before_name))
        noise_spectrum(run, before, (name, before_name))
        model_curve(run)
        recovery_waveform(run)
        column_voltage(run)
        temperature(drift)
    except (RecordError, KeyError, StopIteration, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
