"""Recovery of the column sinks after a row-select step."""

import numpy as np

from .records import RecordError

FINAL_WINDOW = 100e-9
BAND = 0.01
EDGE_GUARD = 1e-9
CURRENT_WINDOW = (2e-6, 12e-6)


def phases(time, select_a, select_b):
    """Edges of the row selects as (time, row) pairs: the row that is selected from that time on.

    A row counts as selected above half of its select's swing. An edge starts where the old select
    begins to fall (leaves 98% of its swing) or the new one begins to rise (leaves 2%), whichever is
    first. Both selected at once, or a select that never moves, is refused."""
    fractions = []
    for name, select in (("A", select_a), ("B", select_b)):
        swing = select.max() - select.min()
        if swing <= 0:
            raise RecordError(f"row select {name} never switches")
        fractions.append((select - select.min()) / swing)
    fraction = dict(zip("AB", fractions))
    on_a, on_b = fraction["A"] > 0.5, fraction["B"] > 0.5
    if np.any(on_a & on_b):
        raise RecordError("both rows are selected at once")
    row = np.where(on_a, "A", np.where(on_b, "B", ""))
    edges = []
    current = None
    for index, label in enumerate(row):
        if label and label != current:
            if current is not None:
                start = index
                while start > 0 and (fraction[current][start - 1] < 0.98 or fraction[label][start - 1] > 0.02):
                    start -= 1
                edges.append((time[max(start - 1, 0)], label))
            current = label
    return edges


def settle_one(time, current, start, stop):
    """Settling of one current over [start, stop].

    Returns (settle time from start, peak error as a share of the final current, refused). A refused
    current never reached a final value inside 2 to 12 uA, so its settle time is stop - start and it
    has no peak error (None), since there is no final value to measure it from."""
    inside = (time >= start) & (time < stop)
    final_part = (time >= stop - FINAL_WINDOW) & inside
    if stop - start < 2 * FINAL_WINDOW or final_part.sum() < 3:
        raise RecordError(f"the phase from {start * 1e9:.1f} ns is too short to give a final value")
    window_time = time[final_part]
    final = np.trapezoid(current[final_part], window_time) / (window_time[-1] - window_time[0])
    if not CURRENT_WINDOW[0] <= final <= CURRENT_WINDOW[1]:
        return float(stop - start), None, True
    error = np.abs(current[inside] - final) / final
    t = time[inside]
    out = np.nonzero(error > BAND)[0]
    if out.size == 0:
        return 0.0, float(error.max()), False
    last = out[-1]
    if last + 1 < t.size:
        # interpolate the re-entry into the band
        e0, e1 = error[last], error[last + 1]
        t_exit = t[last] + (t[last + 1] - t[last]) * (e0 - BAND) / (e0 - e1)
    else:
        t_exit = t[last]
    return float(t_exit - start), float(error.max()), False


def recovery(time, select_a, select_b, currents):
    """Settling over every sink and edge.

    currents: list of (name, values). Returns a dict with settle_ns (worst of all), and per
    direction: settle_rise_ns, settle_fall_ns, peak_rise_pct, peak_fall_pct (over the sinks that
    settled). A rise is the edge
    to row A (the column goes up to 0.90 V), a fall the edge to row B. refused_sinks counts the
    sinks whose final current lay outside 2 to 12 uA after some edge."""
    if not currents:
        raise RecordError("no sink currents in the record")
    edges = phases(time, select_a, select_b)
    if {row for _, row in edges} != {"A", "B"}:
        raise RecordError("the record needs an edge in each direction")
    # a phase ends a little before the next edge, which can disturb the sinks as it begins
    stops = [start - EDGE_GUARD for start, _ in edges[1:]] + [time[-1]]
    result = {"settle_rise_ns": 0.0, "settle_fall_ns": 0.0, "peak_rise_pct": 0.0, "peak_fall_pct": 0.0}
    refused = set()
    for (start, row), stop in zip(edges, stops):
        direction = "rise" if row == "A" else "fall"
        for name, values in currents:
            try:
                settle, peak, dead = settle_one(time, values, start, stop)
            except RecordError as error:
                raise RecordError(f"{name}, edge at {start * 1e9:.1f} ns: {error}") from error
            if dead:
                refused.add(name)
            result[f"settle_{direction}_ns"] = max(result[f"settle_{direction}_ns"], settle * 1e9)
            if peak is not None:
                result[f"peak_{direction}_pct"] = max(result[f"peak_{direction}_pct"], peak * 100)
    result["settle_ns"] = max(result["settle_rise_ns"], result["settle_fall_ns"])
    result["refused_sinks"] = len(refused)

    # bank mean at the end of the record, the trimmed current that the row-select steps disturb
    tail = time >= time[-1] - FINAL_WINDOW
    result["mean_ua"] = float(np.mean([values[tail].mean() for _, values in currents]) * 1e6)
    return result
