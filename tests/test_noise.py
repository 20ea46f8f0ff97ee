import numpy as np
import pytest

from measure.noise import integrate, resistor_ratio
from measure.records import RecordError

FREQUENCY = np.logspace(4, 7, 61)


def test_white_noise():
    # 100 nV per root hertz over 10 kHz to 10 MHz
    assert integrate(FREQUENCY, np.full(61, 100e-9)) == pytest.approx(100e-9 * np.sqrt(9.99e6), rel=1e-9)


def test_flicker_noise():
    # density squared 1e-12 / f gives 1e-12 ln(1000) over three decades
    density = np.sqrt(1e-12 / FREQUENCY)
    assert integrate(FREQUENCY, density) == pytest.approx(np.sqrt(1e-12 * np.log(1000)), rel=1e-9)


def test_one_pole_filter():
    corner = 100e3
    density = 50e-9 / np.sqrt(1 + (np.logspace(3, 8, 401) / corner) ** 2)
    expected = 50e-9 * np.sqrt(corner * (np.arctan(1e7 / corner) - np.arctan(1e4 / corner)))
    assert integrate(np.logspace(3, 8, 401), density) == pytest.approx(expected, rel=2e-3)


def test_band_is_cut_from_a_wider_sweep():
    frequency = np.logspace(3, 8, 101)
    density = np.where(frequency < 1e4, 1e-3, 100e-9)
    density = np.where(frequency > 1e7, 1e-3, density)
    assert integrate(frequency, density) == pytest.approx(100e-9 * np.sqrt(9.99e6), rel=1e-6)


def test_garbled_spectra_fail():
    with pytest.raises(RecordError, match="cover the band"):
        integrate(FREQUENCY[:40], np.full(40, 1e-7))
    with pytest.raises(RecordError):
        integrate(FREQUENCY[::-1], np.full(61, 1e-7))
    with pytest.raises(RecordError, match="zero"):
        integrate(FREQUENCY, np.zeros(61))
    broken = np.full(61, 1e-7)
    broken[10] = np.nan
    with pytest.raises(RecordError):
        integrate(FREQUENCY, broken)


def test_resistor_that_makes_its_noise():
    four_kt = 4 * 1.380649e-23 * 300
    assert resistor_ratio(np.sqrt(four_kt * 5e3), 5e3, np.sqrt(four_kt * 10e3), 10e3) == pytest.approx(1.0)


def test_silent_or_doubled_resistor_is_refused():
    four_kt = 4 * 1.380649e-23 * 300
    plain = np.sqrt(four_kt * 10e3)
    with pytest.raises(RecordError, match="rppd"):
        resistor_ratio(0.0, 5e3, plain, 10e3)
    with pytest.raises(RecordError, match="rppd"):
        resistor_ratio(np.sqrt(4 * four_kt * 5e3), 5e3, plain, 10e3)
    with pytest.raises(RecordError):
        resistor_ratio(np.nan, 5e3, plain, 10e3)
