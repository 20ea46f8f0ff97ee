"""Column-current spread and output resistance over the 16 sinks."""

import numpy as np

from .records import RecordError

CURRENT_WINDOW = (2e-6, 12e-6)


def _check(values, what):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RecordError(f"{what}: fewer than two sinks")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{what}: a current is not a number")
    mean = values.mean()
    if not CURRENT_WINDOW[0] <= mean <= CURRENT_WINDOW[1]:
        raise RecordError(f"{what}: bank mean {mean * 1e6:.3f} uA lies outside 2 to 12 uA")
    return values, mean


def matching(currents):
    """Sigma of the column currents over their mean, in percent, with the mean in uA."""
    values, mean = _check(currents, "matching")
    return {"sigma_pct": float(values.std(ddof=1) / mean * 100), "mean_ua": float(mean * 1e6)}


def output_resistance(low, high):
    """Largest change of any sink current between the low (0.45 V) and high (0.9 V) column, in
    percent of its current at the low column."""
    low, _ = _check(low, "rout at 0.45 V")
    high, _ = _check(high, "rout at 0.9 V")
    if low.size != high.size:
        raise RecordError("rout: the two sweeps name different sinks")
    change = np.abs(high - low) / low * 100
    worst = int(np.argmax(change))
    return {"delta_pct": float(change[worst]), "worst_sink": worst}
