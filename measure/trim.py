"""The tester's trim of the bank mean to 5.0 uA.

A tester reads the bank mean (the summed column current over 16) at two codes, interpolates the code
that gives 5.0 uA, writes it and reads again. Where the interpolated code falls outside 0 to 63, it
first moves the coarse range of the reference (r0 raises, r1 lowers the current by about 15%).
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
    """Trim with read(code, range_name) -> bank mean in A. Returns (code, range_name, mean)."""
    range_name = "nominal"
    for _ in range(2):
        estimate = interpolate(FIRST, read(FIRST, range_name), SECOND, read(SECOND, range_name), target)
        if estimate > CODES - 1 + 0.5 and range_name != "raise":
            range_name = "raise" if range_name == "nominal" else "nominal"
            continue
        if estimate < -0.5 and range_name != "lower":
            range_name = "lower" if range_name == "nominal" else "nominal"
            continue
        break
    code = min(CODES - 1, max(0, round(estimate)))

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
