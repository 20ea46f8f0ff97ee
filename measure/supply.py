"""Supply rejection of the column currents from a small-signal sweep of vdd."""

import numpy as np

from .records import RecordError
from .spread import CURRENT_WINDOW

BAND = (1e3, 10e6)


def rejection(frequency, sinks, dc_currents, rep, line, band=BAND):
    """Largest change of any sink current per volt of vdd, in percent of the bank mean, over band.

    sinks holds one array of |i| per sink (A per V of vdd) against frequency, rep and line the
    magnitudes of those two nodes' transfers from vdd (V/V). The frequency and sink of the worst
    point come back with rep's and the line's transfer there."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise RecordError("the frequency sweep is too short or not rising")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise RecordError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    dc = np.asarray(dc_currents, dtype=float)
    magnitudes = np.asarray(sinks, dtype=float)
    if magnitudes.ndim != 2 or magnitudes.shape != (dc.size, frequency.size):
        raise RecordError("the sink transfers do not match the sinks and the sweep")
    rep, line = np.asarray(rep, dtype=float), np.asarray(line, dtype=float)
    if rep.shape != frequency.shape or line.shape != frequency.shape:
        raise RecordError("rep's or the line's transfer does not match the sweep")
    for values in (dc, magnitudes, rep, line):
        if not np.all(np.isfinite(values)):
            raise RecordError("a value of the record is not a number")
    if np.any(magnitudes < 0) or np.any(rep < 0) or np.any(line < 0):
        raise RecordError("a magnitude is negative")
    mean = dc.mean()
    if not CURRENT_WINDOW[0] <= mean <= CURRENT_WINDOW[1]:
        raise RecordError(f"bank mean {mean * 1e6:.3f} uA lies outside 2 to 12 uA, so the macro is not running")

    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    share = magnitudes[:, inside] / mean * 100
    if share.size == 0:
        raise RecordError("no point of the sweep lies in the band")
    sink, point = np.unravel_index(np.argmax(share), share.shape)
    at = np.nonzero(inside)[0][point]
    return {"psr_pct_per_v": float(share[sink, point]), "peak_hz": float(frequency[at]), "worst_sink": int(sink),
            "rep_vv": float(rep[at]), "vg_vv": float(line[at]), "mean_ua": float(mean * 1e6)}


def worst_curve(sinks, dc_currents):
    """Largest change of any sink per volt of vdd at each frequency, in percent of the bank mean."""
    magnitudes = np.asarray(sinks, dtype=float)
    dc = np.asarray(dc_currents, dtype=float)
    if magnitudes.ndim != 2 or magnitudes.shape[0] != dc.size or not np.all(np.isfinite(magnitudes)):
        raise RecordError("the sink transfers do not match the sinks")
    mean = dc.mean()
    if not CURRENT_WINDOW[0] <= mean <= CURRENT_WINDOW[1]:
        raise RecordError(f"bank mean {mean * 1e6:.3f} uA lies outside 2 to 12 uA, so the macro is not running")
    return magnitudes.max(axis=0) / mean * 100
