"""The trim register's expected state and the sink current that it must give through the model."""

from dataclasses import dataclass

import numpy as np

from .records import RecordError

BITS = 9
CODE_BITS = 6
RESET_CODE, RESET_SETTING = 32, 4
RESET_VALUE = RESET_SETTING << CODE_BITS | RESET_CODE
FIXED_UNITS = 72

# A model current within this share of the expected one passes. One code step is at least
# 1/135 (0.74%), so the tolerance sits far below any wrong bit and far above rounding.
TOLERANCE = 1e-4


@dataclass(frozen=True)
class Step:
    """One tester cycle: d and we set, reset pulsed or not, one rising clock or none."""
    label: str
    d: int = 0
    we: bool = False
    reset: bool = False
    clock: bool = True


def split(value):
    """(code, range setting) of a register word."""
    if not 0 <= value < 1 << BITS:
        raise RecordError(f"register word {value} does not fit in {BITS} bits")
    return value & (1 << CODE_BITS) - 1, value >> CODE_BITS


def word(code, setting):
    return setting << CODE_BITS | code


# a pin within this share of the supply from vss or vdd reads as 0 or 1
PIN_MARGIN = 0.1


def pin_word(levels, supply):
    """Register word that the pin voltages t0 .. t5, r0 .. r2 (in that order) carry at one moment."""
    if len(levels) != BITS:
        raise RecordError(f"{len(levels)} pin levels, not {BITS}")
    if not supply > 0:
        raise RecordError(f"the supply is {supply} V")
    value = 0
    for bit, level in enumerate(levels):
        if abs(level) <= PIN_MARGIN * supply:
            continue
        if abs(level - supply) <= PIN_MARGIN * supply:
            value |= 1 << bit
            continue
        raise RecordError(f"pin {bit} sits at {level:.3f} V, neither vss nor the {supply:.3f} V supply")
    return value


def expected_states(steps):
    """Register word after each step, or None before the first reset. A reset wins over any clock in its cycle."""
    state = None
    states = []
    for step in steps:
        if step.reset:
            state = RESET_VALUE
        elif step.clock and step.we:
            state = step.d
        states.append(state)
    return states


def sink_current(code, setting, parameters, column_voltage, temperature):
    """The model's current for a code and setting, in A, from the same parameters as the deck."""
    dt = temperature - 27.0
    unit = parameters["iu27"] * (1 + parameters["tc1"] * dt + parameters["tc2"] * dt * dt)
    output = 1 + (column_voltage - parameters["vrep"]) / (parameters["rout"] * parameters["i0"])
    return (FIXED_UNITS + code) * unit * parameters[f"k{setting}"] * output


def compare(steps, times, record_time, record_current, parameters, column_voltage, temperature):
    """Mismatches between the model's current at each check time and the expected state's current.

    Returns (checks, [message for each mismatch]). A record that ends before the last check, or does
    not rise in time, is refused."""
    if len(times) != len(steps):
        raise RecordError("every step needs one check time")
    record_time = np.asarray(record_time, dtype=float)
    if record_time.size < 2 or np.any(np.diff(record_time) <= 0):
        raise RecordError("the record's time does not rise")
    if max(times) > record_time[-1]:
        raise RecordError(f"the record ends at {record_time[-1] * 1e9:.1f} ns, before the last check")
    measured = np.interp(times, record_time, np.asarray(record_current, dtype=float))
    failures = []
    checks = 0
    for step, state, time, current in zip(steps, expected_states(steps), times, measured):
        if state is None:
            continue
        checks += 1
        code, setting = split(state)
        target = sink_current(code, setting, parameters, column_voltage, temperature)
        if abs(current - target) > TOLERANCE * target:
            failures.append(f"{step.label} at {time * 1e9:.0f} ns: {current * 1e6:.5f} uA against "
                            f"{target * 1e6:.5f} uA for code {code} in setting {setting}")
    if checks == 0:
        raise RecordError("no step follows a reset, so nothing was checked")
    return checks, failures
