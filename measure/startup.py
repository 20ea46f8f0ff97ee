"""Start-up of the column currents on a supply ramp."""

import numpy as np

from .records import RecordError

CROSSING = 1.08
BAND = 0.01
TAIL = 10e-6
FINAL_WINDOW = 1e-6
CURRENT_WINDOW = (2e-6, 12e-6)
LIVE_WINDOW = 0.05


def ramp_end(time, supply):
    """First time that the supply reaches 99.9% of its last value."""
    reached = np.nonzero(supply >= 0.999 * supply[-1])[0]
    return time[reached[0]]


def settle_after_crossing(time, supply, current, live, final_from="tail"):
    """Settling of one sink, in seconds after the supply crosses 1.08 V, and whether it was refused.

    live is the sink current that an operating point at full supply gives at the same corner. With
    final_from "tail" the band is taken about the mean of the last microsecond, which must lie near
    the live current, because a reference that never started also sits still at the end of the run.
    With "live" the band is taken about the live current itself, so a slow tail that is still moving
    at the end of the run counts in full, and a run that ends outside the band is refused."""
    if final_from not in ("tail", "live"):
        raise ValueError(f"final_from is {final_from!r}, not 'tail' or 'live'")
    if supply.max() < CROSSING:
        raise RecordError("the supply never reaches 1.08 V")
    end = ramp_end(time, supply)
    if time[-1] - end < TAIL:
        raise RecordError(f"the run ends {(time[-1] - end) * 1e6:.2f} us after the ramp, short of 10 us")
    tail = time >= time[-1] - FINAL_WINDOW
    if tail.sum() < 3:
        raise RecordError("the last microsecond of the run holds fewer than three points")
    if not live > 0:
        raise RecordError(f"the operating point gives {live * 1e6:.3f} uA, so it is not the live state")
    if final_from == "live":
        final = live
    else:
        final = np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    index = np.nonzero(supply >= CROSSING)[0][0]
    if index > 0:
        # interpolate the crossing
        v0, v1 = supply[index - 1], supply[index]
        crossing = time[index - 1] + (time[index] - time[index - 1]) * (CROSSING - v0) / (v1 - v0)
    else:
        crossing = time[0]
    if not CURRENT_WINDOW[0] <= final <= CURRENT_WINDOW[1] or abs(final - live) > LIVE_WINDOW * live:
        return float(time[-1] - crossing), True
    after = time >= crossing
    outside = np.nonzero(np.abs(current[after] - final) > BAND * final)[0]
    if final_from == "live" and abs(current[-1] - final) > BAND * final:
        return float(time[-1] - crossing), True
    if outside.size == 0:
        return 0.0, False
    return float(time[after][outside[-1]] - crossing), False


def startup(time, supply, currents, live, final_from="tail"):
    """Worst settling over all sinks, in us, and the number of refused sinks. currents: list of
    (name, values); live: the matching list of operating-point currents; final_from as in
    settle_after_crossing."""
    if not currents or len(currents) != len(live):
        raise RecordError("the record and the operating point name different sinks")
    worst, refused = 0.0, 0
    for (name, values), reference in zip(currents, live):
        try:
            settle, dead = settle_after_crossing(time, supply, values, reference, final_from)
        except RecordError as error:
            raise RecordError(f"{name}: {error}") from error
        worst = max(worst, settle)
        refused += dead
    return {"settle_us": worst * 1e6, "refused_sinks": refused}
