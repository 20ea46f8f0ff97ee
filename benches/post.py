"""Figures of the screenbias benches, from the records that their decks leave in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.capacitance import capacitors, net_totals  # noqa: E402
from measure.loop import loop_gain, phase_margin, worst_margin  # noqa: E402
from measure.noise import integrate, resistor_ratio  # noqa: E402
from measure.records import RecordError, columns_like, read_table  # noqa: E402
from measure.register import BITS, CODE_BITS, RESET_VALUE, pin_word, split  # noqa: E402
from measure.settle import recovery  # noqa: E402
from measure.spread import CURRENT_WINDOW, matching, output_resistance  # noqa: E402
from measure.startup import startup  # noqa: E402
from measure.supply import rejection  # noqa: E402

COLUMNS = 16


def sinks(table):
    currents = columns_like(table, "i(vm")
    if len(currents) != COLUMNS:
        raise RecordError(f"the record has {len(currents)} sink currents, not {COLUMNS}")
    return currents


def bank(folder):
    table = read_table(folder / "bank.txt")
    return recovery(table["time"], table["v(rsa)"], table["v(rsb)"], sinks(table))


def match(folder):
    table = read_table(folder / "match.txt")
    return matching([values[0] for _, values in sinks(table)])


def rout(folder, record="rout.txt"):
    table = read_table(folder / record)
    sweep = table["v-sweep"]
    if not (np.isclose(sweep[0], 0.45) and np.isclose(sweep[-1], 0.9)):
        raise RecordError("the column sweep does not run from 0.45 to 0.9 V")
    currents = sinks(table)
    return output_resistance([values[0] for _, values in currents], [values[-1] for _, values in currents])


def power(folder):
    table = read_table(folder / "power.txt")
    time = table["time"]
    window = time >= 1e-6
    if time[-1] < 4e-6 or window.sum() < 3:
        raise RecordError("the idle run is shorter than 4 us")
    mean = sum(values[window].mean() for _, values in sinks(table)) / COLUMNS
    if not CURRENT_WINDOW[0] <= mean <= CURRENT_WINDOW[1]:
        raise RecordError(f"bank mean {mean * 1e6:.3f} uA lies outside 2 to 12 uA, so the macro is not running")
    supply = -table["i(vsup)"][window]
    idle = np.trapezoid(supply, time[window]) / (time[window][-1] - time[window][0])
    return {"idd_ua": idle * 1e6, "mean_ua": mean * 1e6}


def tian(folder, tag):
    """Phase margin from the records TAG_voltage.txt and TAG_current.txt of a double injection."""
    voltage = read_table(folder / f"{tag}_voltage.txt")
    current = read_table(folder / f"{tag}_current.txt")
    frequency = voltage["frequency"]
    if frequency.size != current["frequency"].size or not np.allclose(frequency, current["frequency"]):
        raise RecordError("the two injections were swept over different frequencies")
    drive = voltage["va_re"] + 1j * voltage["va_im"]
    load = voltage["vb_re"] + 1j * voltage["vb_im"]
    through = current["i_re"] + 1j * current["i_im"]
    tv = -drive / load
    ti = -through / (through + 1)
    return phase_margin(frequency, loop_gain(tv, ti))


def supply(folder):
    live = read_table(folder / "supply_op.txt")
    table = read_table(folder / "supply_ac.txt")
    try:
        magnitudes = [table[f"i{k}"] for k in range(COLUMNS)]
    except KeyError as error:
        raise RecordError(f"supply_ac.txt has no transfer for sink {error}") from error
    dc = [values[0] for _, values in sinks(live)]
    return rejection(table["frequency"], magnitudes, dc, table["rep_vv"], table["vg_vv"])


# the test current of itest in benches/linenoise.sp, and the plain resistor beside it
RTEST_CURRENT = 1e-6
PLAIN_OHMS = 10e3


def linenoise(folder):
    live = read_table(folder / "linenoise_op.txt")
    mean = float(np.mean([values[0] for _, values in sinks(live)]))
    if not CURRENT_WINDOW[0] <= mean <= CURRENT_WINDOW[1]:
        raise RecordError(f"bank mean {mean * 1e6:.3f} uA lies outside 2 to 12 uA, so the macro is not running")
    line = read_table(folder / "linenoise_line.txt")
    pair = read_table(folder / "linenoise_pair.txt")
    line_rms = integrate(line["frequency"], line["line"])

    # the difference of two columns carries each one's own noise once, and the line's not at all
    own_rms = integrate(pair["frequency"], pair["pair"]) / np.sqrt(2)

    kit = read_table(folder / "linenoise_rppd.txt")["rppd"][0]
    plain = read_table(folder / "linenoise_plain.txt")["plain"][0]
    ratio = resistor_ratio(kit, live["v(rtest)"][0] / RTEST_CURRENT, plain, PLAIN_OHMS)
    return {"line_uv": line_rms * 1e6, "column_na": own_rms * 1e9, "column_pct": own_rms / mean * 100,
            "rppd_noise_ratio": ratio, "mean_ua": mean * 1e6}


def loop(folder):
    return tian(folder, "loop")


# (range setting, code) of every dacloop case: the reset state and both ends of the range
DAC_LOOP_CASES = [(4, 32), (0, 32), (7, 32)]


def dacloop(folder, cases=DAC_LOOP_CASES):
    margins = {}
    for setting, code in cases:
        tag = f"dacloop_s{setting}_c{code}"

        # a dead DAC has no loop to speak of, so its current must be in the sinks' range first
        current = read_table(folder / f"{tag}_op.txt")["i(vdacout)"]
        if current.size != 1 or not CURRENT_WINDOW[0] <= current[0] <= CURRENT_WINDOW[1]:
            raise RecordError(f"setting {setting}, code {code}: the DAC gives {current * 1e6} uA, so it is not running")
        margins[(setting, code)] = tian(folder, tag)

    (setting, code), worst = worst_margin(margins)
    result = {"pm_deg": worst["pm_deg"], "ugf_mhz": worst["ugf_mhz"], "pm_setting": setting, "pm_code": code}
    for (setting, code), each in margins.items():
        result[f"pm_s{setting}_c{code}_deg"] = each["pm_deg"]
    return result


def start(folder):
    table = read_table(folder / "startup.txt")
    live = read_table(folder / "startup_op.txt")
    reference = [values[0] for _, values in sinks(live)]
    return startup(table["time"], table["v(vdd)"], sinks(table), reference)


# benches/startupword.sp: the ramp ends at 1 us and the tester's write comes at 1.3 us. Its record
# startupword_0.txt holds the power-up with the word held on the pins, and startupword_1.txt the one
# with the word written over the reset word.
BEFORE_WRITE = 1.2e-6
WORD_PINS = [f"v(dt{bit})" for bit in range(CODE_BITS)] + [f"v(dr{bit})" for bit in range(BITS - CODE_BITS)]


def case_parameter(name):
    """A parameter of the run's case, as signoff sets it for the post script."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise RecordError(f"SIGNOFF_{name.upper()} is not set, so the case of this run is unknown")
    try:
        return int(float(text))
    except ValueError as error:
        raise RecordError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from error


def power_up(folder, written, reference):
    """Settling of one power-up record, and the word that its pins carry at the end."""
    table = read_table(folder / f"startupword_{written}.txt")

    # the word on the pins before the write and at the end, read from the record itself
    time, supply = table["time"], table["v(vdd)"]
    if time[-1] <= BEFORE_WRITE:
        raise RecordError(f"startupword_{written}.txt ends before the write")
    before = pin_word([np.interp(BEFORE_WRITE, time, table[pin]) for pin in WORD_PINS], supply[-1])
    final = pin_word([table[pin][-1] for pin in WORD_PINS], supply[-1])
    expected = RESET_VALUE if written else final
    if before != expected:
        raise RecordError(f"startupword_{written}.txt: the pins carry word {before} before the write, not {expected}")
    return startup(time, supply, sinks(table), reference, final_from="live"), final


def startupword(folder):
    setting = case_parameter("setting")
    reference = [values[0] for _, values in sinks(read_table(folder / "startupword_op.txt"))]
    held, held_word = power_up(folder, 0, reference)
    written, written_word = power_up(folder, 1, reference)
    if held_word != written_word:
        raise RecordError(f"the held run ends at word {held_word} and the written one at {written_word}")
    code, chosen = split(held_word)
    if setting >= 0 and chosen != setting:
        raise RecordError(f"the pins end at setting {chosen}, not the case's {setting}")
    return {"settle_us": held["settle_us"], "refused_sinks": held["refused_sinks"],
            "written_settle_us": written["settle_us"], "written_refused_sinks": written["refused_sinks"],
            "word_code": code, "word_setting": chosen}


def corerout(folder):
    figures = rout(folder, "corerout.txt")

    # wiring on each column's drain side and on the gate line, where the core is extracted
    found = capacitors((folder / "cells.spice").read_text(), "sb_core")
    if not found:
        print("corerout: the core is a schematic here, so it has no extracted wiring to print")
        return figures
    columns = net_totals(found, [f"col{k}" for k in range(COLUMNS)])
    worst = max(columns, key=columns.get)
    figures["drain_wiring_ff"] = columns[worst] * 1e15
    figures["drain_wiring_worst_column"] = int(worst[3:])
    figures["line_wiring_ff"] = net_totals(found, ["vg"])["vg"] * 1e15
    return figures


BENCHES = {
    "bank": bank,
    "match": match,
    "rout": rout,
    "corerout": corerout,
    "power": power,
    "loop": loop,
    "dacloop": dacloop,
    "startup": start,
    "startupword": startupword,
    "supply": supply,
    "linenoise": linenoise,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = BENCHES[argv[1]](folder)
    except (RecordError, KeyError) as error:
        print(f"{argv[1]}: {error!r}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
