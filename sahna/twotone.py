# ==============================================================================
# twotone.py  Third-order intercept from a two-tone transient
# ==============================================================================

import math

import numpy as np

# products below this share of their tone are rounding noise of the record
FLOOR = 1e-7


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone, by a single-bin DFT over the whole record.

    The record must hold a whole number of cycles of the tone, to within 1%.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise ValueError("time and signal must be equal arrays of 16 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("the record has values that are not finite")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("the record is not on a uniform time step")

    span = step.mean() * time.size
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 0.01:
        raise ValueError(f"{cycles:.3f} cycles of {frequency:g} Hz: not a whole number")
    phase = np.exp(-2j * math.pi * frequency * (time - time[0]))
    return 2 * abs(np.sum(signal * phase)) / time.size


def iip3_dbm(pin_dbm, fundamental, intermod):
    """Input intercept from the tone and the third-order product at the output."""
    if fundamental <= 0 or intermod <= 0:
        raise ValueError("tone and intermodulation amplitudes must be positive")
    return pin_dbm + 10 * math.log10(fundamental / intermod)


def measure(time, signal, low, high, pin_dbm):
    """IIP3 from both third-order products, the worse one taken."""
    tones = [tone_amplitude(time, signal, f) for f in (low, high)]
    products = [tone_amplitude(time, signal, f) for f in (2 * low - high, 2 * high - low)]
    if any(product < FLOOR * tone for tone, product in zip(tones, products)):
        raise ValueError("a third-order product is below the numerical floor of the record")
    values = [iip3_dbm(pin_dbm, tone, product) for tone, product in zip(tones, products)]
    return min(values), tones, products
