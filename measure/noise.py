"""Integrated noise from the spectra of ngspice's noise analysis."""

import numpy as np

from .records import RecordError

BAND = (10e3, 10e6)

# a resistor whose noise reads below half of 4kTR (or above twice) is not modelled as it should be
RESISTOR_RATIO = (0.5, 2.0)


def integrate(frequency, density, band=BAND):
    """RMS over band of a noise density (per root hertz), each segment taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape or not np.all(np.diff(frequency) > 0):
        raise RecordError("the noise spectrum is too short or its frequencies are not rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise RecordError("the noise spectrum holds a value that is zero, negative or not a number")
    if frequency[0] > band[0] * 1.001 or frequency[-1] < band[1] * 0.999:
        raise RecordError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")

    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    f, power = frequency[inside], density[inside] ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def resistor_ratio(kit_density, kit_ohms, plain_density, plain_ohms):
    """Noise power of a kit resistor over that of a plain resistor, each over its own resistance;
    1 where the kit's resistor makes its 4kTR. A kit resistor that reads silent is refused."""
    values = np.array([kit_density, kit_ohms, plain_density, plain_ohms], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[[1, 3]] <= 0) or values[2] <= 0:
        raise RecordError("the resistor check has a missing or non-positive value")
    ratio = (kit_density ** 2 / kit_ohms) / (plain_density ** 2 / plain_ohms)
    if not RESISTOR_RATIO[0] <= ratio <= RESISTOR_RATIO[1]:
        raise RecordError(f"the kit's rppd makes {ratio:.3g} of its 4kTR noise, so this ngspice would miss its noise")
    return float(ratio)
