# ==============================================================================
# stability.py  Rollett K and |Delta| of a two-port
# ==============================================================================

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from sahna.tables import read_table

PARAMETERS = ("s11", "s12", "s21", "s22")
COLUMNS = ("frequency",) + tuple(f"{name}_{part}" for name in PARAMETERS for part in ("re", "im"))

# sweep grid of the stability decks: 0.1 to 10 GHz at 40 points a decade
GRID_HZ        = np.logspace(8, 10, 81)
GRID_TOLERANCE = 1e-6

# coupled coil pairs: K element of the stability deck and the coil instances it joins
PAIRS = {
    "kgd": ("xlg", "xld"),
    "kcd": ("xlc", "xld"),
    "kgc": ("xlg", "xlc"),
}
COUPLING = 0.02


@dataclass(frozen=True)
class Case:
    """One coil pair coupled at one coefficient, numbered from 1."""

    number: int
    pair: str
    coefficient: float

    def table(self, code):
        return f"stab_c{code}_{self.pair}{self.coefficient:g}.txt"


CASES = tuple(Case(2 * index + side + 1, pair, sign * COUPLING)
              for index, pair in enumerate(PAIRS)
              for side, sign in enumerate((1, -1)))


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


def on_grid(frequency, name="table"):
    """Raise ValueError unless frequency is the stability grid, point for point."""
    frequency = _vector(frequency, f"{name} frequency", float)
    if frequency.size != GRID_HZ.size:
        raise ValueError(f"{name}: {frequency.size} points, the grid has {GRID_HZ.size} "
                         f"from {GRID_HZ[0] / 1e9:g} to {GRID_HZ[-1] / 1e9:g} GHz")
    error = np.max(np.abs(frequency / GRID_HZ - 1))
    if error > GRID_TOLERANCE:
        raise ValueError(f"{name}: frequencies are off the grid by up to {error:.2g} of the value")
    return frequency


def read_sweep(path):
    """Frequency and S-parameters of one stab table, which must hold the whole grid."""
    frequency, parameters = from_table(read_table(path, COLUMNS))
    return on_grid(frequency, str(path)), parameters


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


# ------------------------------------------------------------------------------
# Coupled coils
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CoupledSummary:
    """Least K and largest |Delta| over several cases, with the case of each."""

    k_min: float
    k_min_case: int
    k_min_code: int
    k_min_hz: float
    delta_max: float
    delta_max_case: int
    delta_max_code: int
    delta_max_hz: float


def check_changed(reference, sweep, name):
    """Raise ValueError when a coupled sweep equals the uncoupled one.

    A coupling that ngspice did not apply would otherwise pass as a stable case.
    """
    if all(np.array_equal(reference[1][parameter], sweep[1][parameter]) for parameter in PARAMETERS):
        raise ValueError(f"{name}: the S-parameters equal the uncoupled ones, so the coupling was not applied")


def summarise_cases(summaries):
    """Worst of several StabilitySummary, keyed by case; a tie goes to the first case given."""
    if not isinstance(summaries, Mapping) or not summaries:
        raise ValueError("summaries must map at least one case to its summary")
    cases = list(summaries)
    low = min(cases, key=lambda case: summaries[case].k_min)
    high = max(cases, key=lambda case: summaries[case].delta_max)
    return CoupledSummary(summaries[low].k_min, low, summaries[low].k_min_code, summaries[low].k_min_hz,
                          summaries[high].delta_max, high, summaries[high].delta_max_code,
                          summaries[high].delta_max_hz)


def stable(summary):
    return summary.k_min > 1 and summary.delta_max < 1


def coupling_limit(summaries):
    """Largest coefficient magnitude up to which every step is stable.

    summaries maps each magnitude of one pair and sign to its StabilitySummary.
    Returns (limit, first failing magnitude or None); the limit is 0 when the
    smallest step already fails, and the largest step when none fails.
    """
    if not isinstance(summaries, Mapping) or not summaries:
        raise ValueError("summaries must map at least one magnitude to its summary")
    limit = 0.0
    for magnitude in sorted(summaries):
        if magnitude <= 0:
            raise ValueError(f"magnitude {magnitude} is not positive")
        if not stable(summaries[magnitude]):
            return limit, magnitude
        limit = magnitude
    return limit, None
