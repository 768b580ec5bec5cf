# ==============================================================================
# stability.py  Rollett K and |Delta| of a two-port
# ==============================================================================

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

PARAMETERS = ("s11", "s12", "s21", "s22")
COLUMNS = ("frequency",) + tuple(f"{name}_{part}" for name in PARAMETERS for part in ("re", "im"))


@dataclass(frozen=True)
class StabilitySummary:
    """Least K and largest |Delta| over all codes, with where each occurs."""

    k_min: float
    k_min_code: int
    k_min_hz: float
    delta_max: float
    delta_max_code: int
    delta_max_hz: float


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(values, name, dtype):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is not finite")
    return array


# ------------------------------------------------------------------------------
# Stability factors
# ------------------------------------------------------------------------------

def rollett(s11, s12, s21, s22):
    """Rollett K and |Delta| at each point of complex S-parameter arrays.

    Delta = S11 S22 - S12 S21 and
    K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|).
    The port impedances do not enter. A point where S12 S21 is exactly zero
    (a unilateral two-port) raises ValueError instead of giving an infinite K,
    because K says nothing there and an inf would pass any K > 1 check.
    """
    arrays = [_vector(values, name, complex)
              for values, name in zip((s11, s12, s21, s22), PARAMETERS)]
    if len({array.size for array in arrays}) != 1:
        raise ValueError("S-parameter arrays differ in length")
    s11, s12, s21, s22 = arrays

    transfer = s12 * s21
    if np.any(transfer == 0):
        index = int(np.flatnonzero(transfer == 0)[0])
        raise ValueError(f"S12 S21 is zero at point {index}, so K is undefined")

    delta = s11 * s22 - transfer
    delta_abs = np.abs(delta)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta_abs ** 2) / (2 * np.abs(transfer))
    return k, delta_abs


def from_table(table):
    """Frequency and complex S-parameters from the columns of a stab table."""
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"no column {', '.join(missing)}")
    frequency = _vector(table["frequency"], "frequency", float)
    parameters = {name: _vector(table[f"{name}_re"], f"{name}_re", float)
                  + 1j * _vector(table[f"{name}_im"], f"{name}_im", float)
                  for name in PARAMETERS}
    return frequency, parameters


def summarise(sweeps):
    """Least K and largest |Delta| over several codes.

    sweeps maps each code to (frequency_hz, parameters), where parameters
    maps s11, s12, s21 and s22 to complex arrays. On a tie the first code in
    the order given, and the lowest point index within it, is reported.
    """
    if not isinstance(sweeps, Mapping) or not sweeps:
        raise ValueError("sweeps must map at least one code to its S-parameters")

    k_min = delta_max = None
    for code, (frequency, parameters) in sweeps.items():
        missing = [name for name in PARAMETERS if name not in parameters]
        if missing:
            raise ValueError(f"code {code}: no {', '.join(missing)}")
        frequency = _vector(frequency, f"code {code} frequency", float)
        try:
            k, delta_abs = rollett(*(parameters[name] for name in PARAMETERS))
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
        if k.size != frequency.size:
            raise ValueError(f"code {code}: frequency and S-parameters differ in length")

        low, high = int(np.argmin(k)), int(np.argmax(delta_abs))
        if k_min is None or k[low] < k_min[0]:
            k_min = (float(k[low]), code, float(frequency[low]))
        if delta_max is None or delta_abs[high] > delta_max[0]:
            delta_max = (float(delta_abs[high]), code, float(frequency[high]))

    return StabilitySummary(*k_min, *delta_max)

