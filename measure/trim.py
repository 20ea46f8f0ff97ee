"""The tester's trim of the bank mean to 5.0 uA.

A tester reads the bank mean (the summed column current over 16) at two codes, interpolates the code
that gives 5.0 uA, writes it and reads again. Where the interpolated code falls far from mid-code, it
also tries the coarse range of the reference that moves the current the right way (r0 raises it by
about 30%, r1 lowers it by about 23%).
"""

from .records import RecordError

TARGET = 5.0e-6
FIRST, SECOND = 16, 48
CODES = 64
RANGES = {"nominal": (0, 0), "raise": (0, 1), "lower": (1, 0)}


def interpolate(code_a, mean_a, code_b, mean_b, target=TARGET):
    """The code, not rounded, at which a straight line through two readings meets the target."""
    slope = (mean_b - mean_a) / (code_b - code_a)
    if not slope > 0:
        raise RecordError(f"the bank mean does not rise from code {code_a} to {code_b}")
    return code_a + (target - mean_a) / slope


def trim(read, target=TARGET):
    """Trim with read(code, range_name) -> bank mean in A. Returns (code, range_name, mean).

    The nominal range is kept while its interpolated code lies in the middle half of the DAC (16 to
    47). Otherwise the range that moves the current the right way is read too, and the range whose
    code lies nearer the middle is taken, so the trim keeps its reach both ways."""
    middle = (CODES - 1) / 2
    estimates = {"nominal": interpolate(FIRST, read(FIRST, "nominal"), SECOND, read(SECOND, "nominal"), target)}
    if not FIRST <= estimates["nominal"] <= SECOND - 1:
        other = "raise" if estimates["nominal"] > middle else "lower"
        estimates[other] = interpolate(FIRST, read(FIRST, other), SECOND, read(SECOND, other), target)
    usable = {name: code for name, code in estimates.items() if -0.5 <= code <= CODES - 0.5}
    if not usable:
        raise RecordError(f"no range reaches {target * 1e6:.2f} uA: interpolated codes {estimates}")
    range_name = min(usable, key=lambda name: abs(usable[name] - middle))
    code = min(CODES - 1, max(0, round(usable[range_name])))

    # verify, and step one code toward the target while that helps
    mean = read(code, range_name)
    for _ in range(2):
        step = 1 if mean < target else -1
        neighbour = code + step
        if not 0 <= neighbour < CODES:
            break
        other = read(neighbour, range_name)
        if abs(other - target) >= abs(mean - target):
            break
        code, mean = neighbour, other
    return code, range_name, mean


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
