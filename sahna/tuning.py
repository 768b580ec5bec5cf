# ==============================================================================
# tuning.py  Arithmetic of the input-match tuning procedure
# ==============================================================================

import math

import numpy as np


def _finite(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _frequency(values):
    f = _finite("frequency", values)
    if np.any(f <= 0.0):
        raise ValueError("frequency must be positive")
    return f


def _same_shape(**arrays):
    shapes = {name: np.shape(array) for name, array in arrays.items()}
    if len(set(shapes.values())) != 1:
        raise ValueError(f"unequal lengths {shapes}")


def _scalar(array):
    return float(array) if np.ndim(array) == 0 else array


def _scalar_complex(array):
    return complex(array) if np.ndim(array) == 0 else array


# ------------------------------------------------------------------------------
# Shunt section and C_m equation
# ------------------------------------------------------------------------------

def shunt_section(f, l_c, r_source=50.0):
    """R' and X' of the source in parallel with the shunt coil L_c."""
    f = _frequency(f)
    l_c = float(_finite("l_c", l_c))
    r_source = float(_finite("r_source", r_source))
    if l_c <= 0.0 or r_source <= 0.0:
        raise ValueError("l_c and r_source must be positive")

    q = r_source / (2.0 * math.pi * f * l_c)
    resistance = r_source / (1.0 + q * q)
    reactance = resistance * q
    return _scalar(resistance), _scalar(reactance)


def cm_equation(f, l_c, l_g, x_opt, r_source=50.0):
    """Bank capacitance C_m (F) that puts X_opt at the gate, and D (ohm)."""
    f = _frequency(f)
    l_g = float(_finite("l_g", l_g))
    x_opt = _finite("x_opt", x_opt)
    if l_g < 0.0:
        raise ValueError("l_g must not be negative")
    if x_opt.ndim:
        _same_shape(frequency=f, x_opt=x_opt)

    omega = 2.0 * math.pi * f
    _, reactance = shunt_section(f, l_c, r_source)
    difference = reactance + omega * l_g - x_opt
    if np.any(difference <= 0.0):
        raise ValueError(f"D = X' + w L_g - X_opt is {np.min(difference):.4g} ohm, "
                         "so no positive C_m exists")
    return _scalar(1.0 / (omega * difference)), _scalar(difference)


# ------------------------------------------------------------------------------
# Shunt section and C_m equation on the measured coils
# ------------------------------------------------------------------------------

def _complex(name, values):
    return _finite(name, values, complex)


def coil_branches(y_coil, reciprocity=0.01):
    """Series impedance and the two end admittances of a coil's two-port.

    y_coil is the Y matrix (..., 2, 2) of the coil with its substrate at
    ground, port 1 at its first node. That network is a pi, so the series
    branch is -1/Y12 and the end branches are Y11 + Y12 and Y22 + Y12.
    Returns (z_series, y_first, y_second). Y21 must equal Y12 within
    reciprocity (relative to |Y12|).
    """
    y = _complex("y_coil", y_coil)
    if y.shape[-2:] != (2, 2):
        raise ValueError(f"y_coil must end in 2 x 2, not {y.shape}")
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    if np.any(np.abs(y21 - y12) > reciprocity * np.abs(y12)):
        raise ValueError(f"the coil's Y21 differs from its Y12 by up to {np.max(np.abs(y21 - y12)):.4g} S")
    if np.any(y12 == 0.0):
        raise ValueError("the coil's Y12 is zero, so it has no series branch")
    return _scalar_complex(-1.0 / y12), _scalar_complex(y11 + y12), _scalar_complex(y22 + y12)


def measured_shunt_section(y_shunt, r_source=50.0):
    """R' and X' of the source in parallel with the shunt coil's measured admittance."""
    y_shunt = _complex("y_shunt", y_shunt)
    r_source = float(_finite("r_source", r_source))
    if r_source <= 0.0:
        raise ValueError("r_source must be positive")
    total = 1.0 / r_source + y_shunt
    if np.any(total == 0.0):
        raise ValueError("the source and the shunt coil leave no admittance")
    z = 1.0 / total
    return _scalar(z.real), _scalar(z.imag)


def measured_cm_equation(f, y_shunt, z_gate_coil, x_opt, r_source=50.0):
    """C_m (F) and D (ohm) with the coils as measured at the corner.

    X' comes from the source in parallel with the shunt coil's admittance
    y_shunt, and w L_g is replaced by the reactance of the gate coil's
    series branch z_gate_coil. The gate coil's end branches are left out.
    """
    f = _frequency(f)
    y_shunt = _complex("y_shunt", y_shunt)
    z_gate_coil = _complex("z_gate_coil", z_gate_coil)
    x_opt = _finite("x_opt", x_opt)
    for name, array in (("y_shunt", y_shunt), ("z_gate_coil", z_gate_coil), ("x_opt", x_opt)):
        if array.ndim:
            _same_shape(frequency=f, **{name: array})

    omega = 2.0 * math.pi * f
    _, reactance = measured_shunt_section(y_shunt, r_source)
    difference = reactance + z_gate_coil.imag - x_opt
    if np.any(difference <= 0.0):
        raise ValueError(f"D = X' + X_Lg - X_opt is {np.min(difference):.4g} ohm, "
                         "so no positive C_m exists")
    return _scalar(1.0 / (omega * difference)), _scalar(difference)


# ------------------------------------------------------------------------------
# Lowest-NF frequency
# ------------------------------------------------------------------------------

def refine_minimum(f, nf_db):
    """Lowest point of a sweep, refined by a parabola through its neighbours.

    Returns (f_star, nf_star). The lowest point must not be the first or last
    of the sweep, because the parabola would then extrapolate.
    """
    f = _finite("frequency", f)
    nf_db = _finite("nf_db", nf_db)
    if f.ndim != 1 or nf_db.ndim != 1:
        raise ValueError("frequency and nf_db must be one-dimensional")
    _same_shape(frequency=f, nf_db=nf_db)
    if f.size < 3:
        raise ValueError(f"{f.size} points, at least 3 are needed")
    if np.any(np.diff(f) <= 0.0):
        raise ValueError("frequency is not strictly increasing")

    index = int(np.argmin(nf_db))
    if index == 0 or index == f.size - 1:
        raise ValueError(f"lowest NF is at the sweep edge ({f[index]:.6g} Hz)")

    # vertex of the parabola through three unequally spaced points
    x0, x1, x2 = f[index - 1:index + 2]
    y0, y1, y2 = nf_db[index - 1:index + 2]
    left = (y1 - y0) / (x1 - x0)
    right = (y2 - y1) / (x2 - x1)
    curvature = (right - left) / (x2 - x0)
    slope = left - curvature * (x0 + x1)
    f_star = -slope / (2.0 * curvature)
    nf_star = y1 + left * (f_star - x1) + curvature * (f_star - x0) * (f_star - x1)
    return float(f_star), float(nf_star)


# ------------------------------------------------------------------------------
# Bank two-port
# ------------------------------------------------------------------------------

def bank_two_port(f, y11, y12, y21, y22, reciprocity=0.01):
    """Series capacitance and the two shunt loads (F) of the bank.

    Returns (c_bank, c_in, c_mid), where c_in loads the rf_in side and c_mid the
    mid side. Y21 must equal Y12 within reciprocity (relative to |Y12|), which
    catches a column taken from the wrong port.
    """
    f = _frequency(f)
    admittances = {}
    for name, values in (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22)):
        array = np.asarray(values, dtype=complex)
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a value that is not finite")
        admittances[name] = array
    _same_shape(frequency=f, **admittances)
    y11, y12, y21, y22 = (admittances[name] for name in ("y11", "y12", "y21", "y22"))

    mismatch = np.abs(y21 - y12)
    if np.any(mismatch > reciprocity * np.abs(y12)):
        raise ValueError(f"Y21 differs from Y12 by up to {np.max(mismatch):.4g} S")

    omega = 2.0 * math.pi * f
    c_bank = -np.imag(y12) / omega
    c_in = np.imag(y11 + y12) / omega
    c_mid = np.imag(y22 + y12) / omega
    return _scalar(c_bank), _scalar(c_in), _scalar(c_mid)


# ------------------------------------------------------------------------------
# Errors against the C_m equation
# ------------------------------------------------------------------------------

def cm_error_pct(c_bank, c_equation):
    """Signed error of the bank capacitance against the C_m equation (%)."""
    c_bank = _finite("c_bank", c_bank)
    c_equation = _finite("c_equation", c_equation)
    if np.any(c_equation <= 0.0):
        raise ValueError("c_equation must be positive")
    return _scalar(100.0 * (c_bank - c_equation) / c_equation)


def worst_error(errors_by_code):
    """Code and signed value of the error with the largest magnitude."""
    if not errors_by_code:
        raise ValueError("no errors given")
    worst_code, worst_value = None, None
    for code, value in errors_by_code.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"error of code {code} is {value}")
        if worst_value is None or abs(value) > abs(worst_value):
            worst_code, worst_value = code, value
    return worst_code, worst_value


# ------------------------------------------------------------------------------
# Reactance-match frequency
# ------------------------------------------------------------------------------

def reactance_match_frequency(f, x_source, x_opt):
    """Frequency where the source reactance at the gate crosses X_opt.

    x_source is the source reactance at the gate on the grid f, x_opt the
    optimum reactance on the same grid. More than one crossing raises, because the
    match frequency would then be ambiguous.
    """
    f = _finite("frequency", f)
    x_source = _finite("x_source", x_source)
    x_opt = _finite("x_opt", x_opt)
    if f.ndim != 1:
        raise ValueError("frequency must be one-dimensional")
    _same_shape(frequency=f, x_source=x_source, x_opt=x_opt)
    if f.size < 2:
        raise ValueError("at least 2 points are needed")
    if np.any(np.diff(f) <= 0.0):
        raise ValueError("frequency is not strictly increasing")

    difference = x_source - x_opt
    crossings = [float(f[index]) for index in np.flatnonzero(difference == 0.0)]
    for index in np.flatnonzero(difference[:-1] * difference[1:] < 0.0):
        fraction = difference[index] / (difference[index] - difference[index + 1])
        crossings.append(float(f[index] + fraction * (f[index + 1] - f[index])))

    if not crossings:
        raise ValueError(f"source reactance does not cross X_opt from "
                         f"{f[0]:.6g} to {f[-1]:.6g} Hz")
    if len(crossings) > 1:
        raise ValueError(f"source reactance crosses X_opt {len(crossings)} times "
                         f"at {sorted(crossings)} Hz")
    return crossings[0]


# ------------------------------------------------------------------------------
# Full input network
# ------------------------------------------------------------------------------

def _admittances(f, y11, y12, y21, y22):
    arrays = []
    for name, values in (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22)):
        array = np.asarray(values, dtype=complex)
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a value that is not finite")
        arrays.append(array)
    _same_shape(frequency=f, y11=arrays[0], y12=arrays[1], y21=arrays[2], y22=arrays[3])
    return arrays


def _on_frequency(name, values, f):
    array = np.asarray(values, dtype=complex)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    if array.ndim:
        _same_shape(frequency=f, **{name: array})
    return array


def _gate_coil(f, y_gate_coil):
    y = _complex("y_gate_coil", y_gate_coil)
    if y.shape != np.shape(f) + (2, 2):
        raise ValueError(f"y_gate_coil has shape {y.shape}, not {np.shape(f) + (2, 2)}")
    return y


def gate_impedance(f, y11, y12, y21, y22, y_shunt, y_gate_coil, r_source=50.0):
    """Source impedance at the gate through the whole input network.

    The source and the shunt coil's admittance y_shunt drive port 1 of the
    bank two-port. Port 2 meets the gate coil's two-port y_gate_coil (port 1
    at mid), whose mid-end branch loads mid and whose series branch leads to
    the gate. Its gate-end branch is left out, because the fitted core holds it.
    """
    f = _frequency(f)
    y11, y12, y21, y22 = _admittances(f, y11, y12, y21, y22)
    y_shunt = _on_frequency("y_shunt", y_shunt, f)
    z_series, y_mid_end, _ = coil_branches(_gate_coil(f, y_gate_coil))
    r_source = float(_finite("r_source", r_source))
    if r_source <= 0.0:
        raise ValueError("r_source must be positive")

    y_source = 1.0 / r_source + y_shunt
    y_port = y22 - y12 * y21 / (y11 + y_source) + y_mid_end
    if np.any(y_port == 0.0):
        raise ValueError("the bank and the gate coil leave mid open")
    z_gate = 1.0 / y_port + z_series
    return complex(z_gate) if np.ndim(z_gate) == 0 else z_gate


def full_match_frequency(f, y11, y12, y21, y22, y_shunt, y_gate_coil, x_opt, r_source=50.0):
    """Frequency where the whole network presents X_opt at the gate."""
    z_gate = np.asarray(gate_impedance(f, y11, y12, y21, y22, y_shunt, y_gate_coil, r_source))
    return reactance_match_frequency(f, z_gate.imag, x_opt)


def full_network_capacitance(f, y11, y12, y21, y22, y_shunt, y_gate_coil, x_opt, r_source=50.0):
    """Series capacitance that presents X_opt at the gate at one frequency f.

    The bank's series capacitance -Im(Y12)/w is swapped for the unknown one,
    and everything else in the measured two-port (its shunt loads, its series
    conductance and its losses) is kept, so C_bank itself gives back the
    measured network.
    """
    f = _frequency(f)
    if f.ndim:
        raise ValueError("the series capacitance is solved at one frequency")
    y11, y12, y21, y22 = _admittances(f, y11, y12, y21, y22)
    x_opt = float(_finite("x_opt", x_opt))
    omega = 2.0 * math.pi * float(f)
    c_bank = -float(np.imag(y12)) / omega

    def excess(c_series):
        step = 1j * omega * (c_series - c_bank)
        z = gate_impedance(f, y11 + step, y12 - step, y21 - step, y22 + step,
                           y_shunt, y_gate_coil, r_source)
        return np.imag(z) - x_opt

    # Gate reactance rises with the series capacitance except across a pole of
    # the network, where it falls, so only rising crossings are roots.
    grid = np.geomspace(1e-15, 1e-9, 1201)
    values = np.array([excess(c) for c in grid])
    rising = np.flatnonzero((values[:-1] < 0.0) & (values[1:] >= 0.0))
    if rising.size != 1:
        raise ValueError(f"{rising.size} series capacitances from 1 fF to 1 nF put "
                         f"X_opt = {x_opt:.4g} ohm at the gate at {float(f):.6g} Hz")

    low, high = grid[rising[0]], grid[rising[0] + 1]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) < 0.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def error_split_pct(c_bank, c_full, c_equation):
    """Network and offset parts (%) of the bank's error against the C_m equation.

    The network part C_full/C_eq - 1 is what the equation leaves out, and the
    offset part C_bank/C_full - 1 is the lowest-NF frequency's distance from
    the reactance match. Their factors multiply to C_bank/C_eq.
    """
    c_bank, c_full, c_equation = (float(_finite(name, value)) for name, value in
                                  (("c_bank", c_bank), ("c_full", c_full), ("c_equation", c_equation)))
    if c_full <= 0.0 or c_equation <= 0.0:
        raise ValueError("c_full and c_equation must be positive")
    return 100.0 * (c_full / c_equation - 1.0), 100.0 * (c_bank / c_full - 1.0)
