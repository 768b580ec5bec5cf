# ==============================================================================
# pi_network.py  Closed-form series capacitance of a lossless input ladder
# ==============================================================================

import math


def series_capacitance(f, y_source, c_mid, x_series, x_opt):
    """Series capacitance that puts X_opt at the gate of a lossless ladder.

    The ladder is the source admittance y_source at rf_in, the series
    capacitor, c_mid from mid to ground, then a series reactance x_series up
    to the gate. Z_mid = x + jV with V = X_opt - x_series, and the capacitor
    side Z_1 = Z_mid/(1 - jB Z_mid) must keep the source's resistance R_A,
    which gives R_A B^2 x^2 - x + R_A (1 + BV)^2 = 0. Its smaller root is the
    one that meets the bare equation as B goes to zero.
    """
    omega = 2.0 * math.pi * f
    z_source = 1.0 / complex(y_source)
    susceptance = omega * c_mid
    v = x_opt - x_series
    scale = (1.0 + susceptance * v) ** 2
    discriminant = 1.0 - 4.0 * (z_source.real * susceptance) ** 2 * scale
    if discriminant < 0.0:
        raise ValueError("no series capacitance reaches X_opt")
    x = 2.0 * z_source.real * scale / (1.0 + math.sqrt(discriminant))
    z_mid = complex(x, v)
    z_capacitor_side = z_mid / (1.0 - 1j * susceptance * z_mid)
    return 1.0 / (omega * (z_source.imag - z_capacitor_side.imag))
