"""Parameters of the sink model from the block benches, and its error against the transistors."""

import numpy as np

from .records import RecordError

FIXED_UNITS = 72
CODES = 64
SETTINGS = 8
NOMINAL = 4
I0 = 5e-6
REFERENCE_TEMP = 27.0

# plausible unit currents; outside them the reference or the DAC is not running
UNIT_WINDOW = (20e-9, 100e-9)


def _values(values, what, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"{what}: no values")
    if count is not None and values.size != count:
        raise RecordError(f"{what}: {values.size} values where {count} were expected")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{what}: a value is not a number")
    return values


def unit_current(codes, currents):
    """Iu of a DAC sweep, the least-squares slope of I = (72 + code) Iu through the origin."""
    codes = _values(codes, "unit current codes")
    currents = _values(currents, "unit current", codes.size)
    if codes.size < 2:
        raise RecordError("unit current: a sweep needs two codes or more")
    units = FIXED_UNITS + codes
    unit = float(np.dot(units, currents) / np.dot(units, units))
    if not UNIT_WINDOW[0] <= unit <= UNIT_WINDOW[1]:
        raise RecordError(f"unit current {unit * 1e9:.2f} nA lies outside 20 to 100 nA")
    return unit


def temperature_fit(temperatures, units):
    """iu27, tc1 and tc2 of the quadratic Iu(T) = iu27 (1 + tc1 dT + tc2 dT^2) through three points."""
    temperatures = _values(temperatures, "temperatures", 3)
    units = _values(units, "unit currents", 3)
    if len(set(temperatures.tolist())) != 3:
        raise RecordError("temperature fit: the three temperatures must differ")
    if np.any(units <= 0):
        raise RecordError("temperature fit: a unit current is not positive")
    offsets = temperatures - REFERENCE_TEMP
    constant, linear, square = np.linalg.solve(np.vander(offsets, 3, increasing=True), units)
    return {"iu27": float(constant), "tc1": float(linear / constant), "tc2": float(square / constant)}


def range_factors(currents, nominal=NOMINAL):
    """k0 .. k7: the current at each range setting over the one at the nominal setting."""
    currents = _values(currents, "range currents", SETTINGS)
    if np.any(currents <= 0):
        raise RecordError("range factors: a current is not positive")
    return {f"k{setting}": float(currents[setting] / currents[nominal]) for setting in range(SETTINGS)}


def sink_fit(voltages, ratios, reference=I0):
    """vrep and rout of the straight line ratio = 1 + (V - vrep) / (rout I0) through a column sweep.

    ratios are the column currents over the replica current. vrep is where a column carries the
    replica's own current."""
    voltages = _values(voltages, "column voltages")
    ratios = _values(ratios, "current ratios", voltages.size)
    if voltages.size < 2 or np.ptp(voltages) <= 0:
        raise RecordError("sink fit: the column voltage does not move")
    slope, intercept = np.polyfit(voltages, ratios, 1)
    if not slope > 0:
        raise RecordError("sink fit: the column current does not rise with the column voltage")
    return {"vrep": float((1 - intercept) / slope), "rout": float(1 / (slope * reference))}


def model_current(code, setting, voltage, temperature, parameters):
    """The model's equation, for checking a fit without a simulator."""
    offset = temperature - REFERENCE_TEMP
    unit = parameters["iu27"] * (1 + parameters["tc1"] * offset + parameters["tc2"] * offset ** 2)
    factor = parameters[f"k{setting}"]
    slope = 1 / (parameters["rout"] * parameters.get("i0", I0))
    return (FIXED_UNITS + code) * unit * factor * (1 + (voltage - parameters["vrep"]) * slope)


def worst_error(model, transistor):
    """Largest |model - transistor| / transistor in percent, and the index where it falls."""
    transistor = _values(transistor, "transistor currents")
    model = _values(model, "model currents", transistor.size)
    if np.any(transistor <= 0):
        raise RecordError("error: a transistor current is not positive")
    errors = np.abs(model - transistor) / transistor * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst
