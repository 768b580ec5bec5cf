# ==============================================================================
# coil.py  Constant-Q coil model
# ==============================================================================

import math

import numpy as np

CENTRE = 2.2e9


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


def elements(inductance, q, f0=CENTRE):
    """Loss resistors (R_p, R_s) in ohm of L in parallel with R_p, then R_s.

    R_p = 2 Q w0 L and R_s = w0 L / (2 Q) share the loss equally at f0, so the
    quality factor stays near Q over the band and falls away outside it.
    """
    inductance = _positive("inductance", inductance)
    q = _positive("q", q)
    omega0 = 2.0 * math.pi * _positive("f0", f0)
    return 2.0 * q * omega0 * inductance, omega0 * inductance / (2.0 * q)


def impedance(f, inductance, q, f0=CENTRE):
    """Complex impedance (ohm) of the coil at f."""
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0.0):
        raise ValueError("frequency must be positive and finite")

    parallel, series = elements(inductance, q, f0)
    reactance = 1j * 2.0 * math.pi * f * float(inductance)
    z = reactance * parallel / (reactance + parallel) + series
    return complex(z) if z.ndim == 0 else z


def quality(f, inductance, q, f0=CENTRE):
    """Quality factor Im Z / Re Z of the coil at f."""
    z = np.asarray(impedance(f, inductance, q, f0))
    ratio = z.imag / z.real
    return float(ratio) if ratio.ndim == 0 else ratio
