"""The tester's trim of the bank mean to 5.0 uA."""

import math

from .records import RecordError

TARGET = 5.0e-6
FIRST, SECOND = 16, 48
CODES = 64
FIXED_UNITS = 72

# coarse range: eight settings of the reference, current rising with the setting
SETTINGS = 8
NOMINAL = 4
SETTING_STEP = 1.09

# the trim rows' ends of the range
LOW_LIMIT, HIGH_LIMIT = 3.75e-6, 6.25e-6

# Trimmed codes whose unit current lets code 0 and code 63 meet both ends (24 to 36). A setting
# holds the untrimmed current when its interpolated code falls in here.
WINDOW = (TARGET / (LOW_LIMIT / FIXED_UNITS) - FIXED_UNITS,
          TARGET / (HIGH_LIMIT / (FIXED_UNITS + CODES - 1)) - FIXED_UNITS)
CENTRE = (WINDOW[0] + WINDOW[1]) / 2


def pins(setting):
    """Levels of r0, r1 and r2 for a range setting."""
    if not 0 <= setting < SETTINGS:
        raise RecordError(f"range setting {setting} is outside 0 to {SETTINGS - 1}")
    return {"r0": setting & 1, "r1": (setting >> 1) & 1, "r2": (setting >> 2) & 1}


def interpolate(code_a, mean_a, code_b, mean_b, target=TARGET):
    """The code, not rounded, at which a straight line through two readings meets the target."""
    slope = (mean_b - mean_a) / (code_b - code_a)
    if not slope > 0:
        raise RecordError(f"the bank mean does not rise from code {code_a} to {code_b}")
    return code_a + (target - mean_a) / slope


def trim(read, target=TARGET):
    """Trim with read(code, setting) -> bank mean in A. Returns (code, setting, mean)."""
    estimates = {}

    def estimate(setting):
        estimates[setting] = interpolate(FIRST, read(FIRST, setting), SECOND, read(SECOND, setting), target)
        return estimates[setting]

    # jump from the nominal setting by the design's step, then walk while the code is outside the window
    code = estimate(NOMINAL)
    factor = max((FIXED_UNITS + code) / (FIXED_UNITS + CENTRE), 1e-3)
    setting = min(SETTINGS - 1, max(0, NOMINAL + round(math.log(factor) / math.log(SETTING_STEP))))
    while True:
        code = estimates[setting] if setting in estimates else estimate(setting)
        if WINDOW[0] <= code <= WINDOW[1]:
            break
        neighbour = setting + (1 if code > CENTRE else -1)
        if not 0 <= neighbour < SETTINGS or neighbour in estimates:
            break
        setting = neighbour

    # no window holds it: take the setting whose code lies nearest the centre, if any reaches
    usable = {name: value for name, value in estimates.items() if -0.5 <= value <= CODES - 0.5}
    if not usable:
        raise RecordError(f"no range setting reaches {target * 1e6:.2f} uA: interpolated codes {estimates}")
    if setting not in usable or not WINDOW[0] <= estimates[setting] <= WINDOW[1]:
        setting = min(usable, key=lambda name: abs(usable[name] - CENTRE))
    code = min(CODES - 1, max(0, round(usable[setting])))

    # verify, and step one code toward the target while that helps
    mean = read(code, setting)
    for _ in range(2):
        neighbour = code + (1 if mean < target else -1)
        if not 0 <= neighbour < CODES:
            break
        other = read(neighbour, setting)
        if abs(other - target) >= abs(mean - target):
            break
        code, mean = neighbour, other
    return code, setting, mean


def linearity(means, target=TARGET):
    """Figures of a sweep of all 64 codes: ends in uA, largest and smallest step in percent of 5.0 uA."""
    if len(means) != CODES:
        raise RecordError(f"a sweep needs {CODES} codes, got {len(means)}")
    steps = [later - earlier for earlier, later in zip(means, means[1:])]
    return {
        "low_ua": means[0] * 1e6,
        "high_ua": means[-1] * 1e6,
        "lsb_pct": max(steps) / target * 100,
        "min_step_pct": min(steps) / target * 100,
    }
