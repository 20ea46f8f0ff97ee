"""Datasheet plots from one sign-off run's records: python doc/plots.py RUN_FOLDER DRIFT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.records import RecordError, columns_like, read_table  # noqa: E402

DOC = ROOT / "doc"
SIZE = (5.6, 3.4)
SUPPLIES = ("1.08", "1.20", "1.32")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)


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


def layouts():
    import klayout.lay as lay

    for cell, size in (("sb_core", (1400, 520)), ("sb_dac", (1000, 800))):
        view = lay.LayoutView()
        view.load_layout(str(ROOT / "build" / "gds" / f"{cell}.gds"))
        view.load_layer_props(str(Path("/opt/pdk") / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(DOC / f"{cell}.png"), *size)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, drift = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        recovery_waveform(run)
        column_voltage(run)
        temperature(drift)
    except (RecordError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    layouts()
    return 0


if __name__ == "__main__":
    sys.exit(main())
