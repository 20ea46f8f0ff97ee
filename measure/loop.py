"""Loop gain and phase margin from Tian's double injection."""

import numpy as np

from .records import RecordError


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz of a negative-feedback loop gain
    (positive at DC). The first downward crossing of |T| = 1 is used."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise RecordError("the frequency sweep is too short or not rising")
    if not np.all(np.isfinite(gain)):
        raise RecordError("the loop gain holds nan or inf")
    if gain[0].real <= 0:
        raise RecordError("the loop gain is not positive at the lowest frequency, so the loop is not negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise RecordError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise RecordError("the loop gain never falls below 1 in the sweep")
    k = below[0]
    # interpolate on log axes
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    x = x0 + (x1 - x0) * (0 - y0) / (y1 - y0)
    phase = np.unwrap(np.angle(gain))
    crossing_phase = np.interp(x, np.log10(frequency), phase)
    return {"pm_deg": float(180 + np.degrees(crossing_phase)), "ugf_mhz": float(10 ** x / 1e6)}


def worst_margin(margins):
    """The key and result of the smallest phase margin in margins, a mapping from any key (a loop
    and a setting) to a result of phase_margin."""
    if not margins:
        raise RecordError("no loop was measured")
    for key, result in margins.items():
        value = result.get("pm_deg") if isinstance(result, dict) else None
        if not isinstance(value, float) or not np.isfinite(value):
            raise RecordError(f"loop {key} has no phase margin")
    key = min(margins, key=lambda each: margins[each]["pm_deg"])
    return key, margins[key]


def low_frequency_gain_db(frequency, gain):
    """Magnitude in dB of the loop gain at the lowest frequency of the sweep, whatever its sign."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size or not np.all(np.diff(frequency) > 0):
        raise RecordError("the frequency sweep is too short or not rising")
    if not np.all(np.isfinite(gain)) or gain[0] == 0:
        raise RecordError("the loop gain holds nan, inf or zero")
    return float(20 * np.log10(abs(gain[0])))
