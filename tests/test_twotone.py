# ==============================================================================
# test_twotone.py  Tests of the two-tone IIP3 measurement
# ==============================================================================

import math

import numpy as np
import pytest

from sahna.twotone import iip3_dbm, measure, tone_amplitude

LOW     = 2.18e9
HIGH    = 2.22e9
LOWER   = 2 * LOW - HIGH      # 2.14 GHz
UPPER   = 2 * HIGH - LOW      # 2.26 GHz
STEP    = 4e-12
START   = 10e-9
POINTS  = 12500               # 50 ns: 107, 109, 111 and 113 cycles
PIN_DBM = -30.0

TONES   = (0.10, 0.08)        # V, low then high


def record(amplitudes, points=POINTS):
    """Tones at LOW, HIGH, LOWER and UPPER with fixed phases, and a DC offset."""
    time = START + STEP * np.arange(points)
    signal = np.full(points, 0.3)
    for frequency, amplitude, phase in zip((LOW, HIGH, LOWER, UPPER), amplitudes,
                                           (0.3, 1.9, -2.2, 0.7)):
        signal += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return time, signal


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_tone_amplitudes():
    amplitudes = (0.10, 0.08, 1.0e-3, 4.0e-3)
    time, signal = record(amplitudes)
    for frequency, amplitude in zip((LOW, HIGH, LOWER, UPPER), amplitudes):
        assert tone_amplitude(time, signal, frequency) == pytest.approx(amplitude, rel=1e-3)


def test_iip3_hand_computed():
    # 100 mV against 1 mV is 40 dB, so the intercept is 20 dB above the input
    assert iip3_dbm(PIN_DBM, 0.10, 1.0e-3) == pytest.approx(-10.0, abs=1e-9)
    # 80 mV against 4 mV is 26.0206 dB
    assert iip3_dbm(PIN_DBM, 0.08, 4.0e-3) == pytest.approx(-16.9897, abs=1e-4)


# lower product 1 mV, upper 4 mV: the high side is worse (-10 and -16.9897 dBm)
# lower product 4 mV, upper 1 mV: the low side is worse (-16.0206 and -10.9691 dBm)
# Pairing each product with the other tone would give -16.0206 and -16.9897.
@pytest.mark.parametrize("products, expected", [
    ((1.0e-3, 4.0e-3), -16.9897),
    ((4.0e-3, 1.0e-3), -16.0206),
])
def test_measure_pairs_lower_product_with_lower_tone(products, expected):
    time, signal = record(TONES + products)
    iip3, tones, found = measure(time, signal, LOW, HIGH, PIN_DBM)
    assert iip3 == pytest.approx(expected, abs=2e-3)
    assert tones == pytest.approx(list(TONES), rel=1e-3)
    assert found == pytest.approx(list(products), rel=1e-3)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_partial_cycles_raise():
    time, signal = record(TONES + (1.0e-3, 4.0e-3), points=POINTS - 50)
    with pytest.raises(ValueError, match="whole number"):
        measure(time, signal, LOW, HIGH, PIN_DBM)


def test_non_uniform_step_raises():
    time, signal = record(TONES + (1.0e-3, 4.0e-3))
    time[6000] += 0.01 * STEP
    with pytest.raises(ValueError, match="uniform"):
        measure(time, signal, LOW, HIGH, PIN_DBM)


def test_unequal_lengths_raise():
    time, signal = record(TONES + (1.0e-3, 4.0e-3))
    with pytest.raises(ValueError):
        measure(time, signal[:-1], LOW, HIGH, PIN_DBM)
    with pytest.raises(ValueError):
        tone_amplitude(time[:-1], signal, LOW)


@pytest.mark.parametrize("which, value", [("signal", math.nan), ("signal", math.inf), ("time", math.nan)])
def test_non_finite_value_raises(which, value):
    time, signal = record(TONES + (1.0e-3, 4.0e-3))
    (signal if which == "signal" else time)[777] = value
    with pytest.raises(ValueError):
        measure(time, signal, LOW, HIGH, PIN_DBM)


@pytest.mark.parametrize("fundamental, intermod", [(0.1, 0.0), (0.0, 1.0e-3), (0.1, -1.0e-3)])
def test_zero_amplitude_raises(fundamental, intermod):
    with pytest.raises(ValueError):
        iip3_dbm(PIN_DBM, fundamental, intermod)


def test_record_without_products_raises():
    time, signal = record(TONES + (0.0, 0.0))
    with pytest.raises(ValueError):
        measure(time, signal, LOW, HIGH, PIN_DBM)
