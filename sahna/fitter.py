# ==============================================================================
# fitter.py  Source-pull fitter for four noise parameters
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

MIN_POINTS     = 8
RESIDUAL_DB    = 0.02    # rms misfit of the fitted curve, dB
CONDITION_MAX  = 1.0e3   # condition number of the column-scaled system
DUPLICATE_REL  = 1.0e-9  # impedances closer than this (relative) are one point

# A well spread set of source impedances gives a condition number near 10.
# Sources on one reactance, or on one circle of the admittance plane, make the
# system singular. Above 1000, a misfit at the residual limit can move the
# coefficients by more than their own size.


class FitError(ValueError):
    """A source-pull set that cannot give four physical noise parameters."""


# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class NoiseParameters:
    """Noise parameters of a two-port, referred to a 290 K source."""

    fmin_db: float
    rn_ohm: float
    y_opt: complex

    @property
    def z_opt(self):
        return 1.0 / self.y_opt

    @property
    def r_opt(self):
        return self.z_opt.real

    @property
    def x_opt(self):
        return self.z_opt.imag

    def gamma_opt(self, z0=50.0):
        return (self.z_opt - z0) / (self.z_opt + z0)

    def nf_db(self, z_source):
        """Noise figure in dB at one source impedance or an array of them."""
        y_source = 1.0 / np.asarray(z_source, dtype=complex)
        fmin = 10.0 ** (self.fmin_db / 10.0)
        factor = fmin + self.rn_ohm / y_source.real * np.abs(y_source - self.y_opt) ** 2
        nf = 10.0 * np.log10(factor)
        return float(nf) if nf.ndim == 0 else nf


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _checked_inputs(z_source, nf_db):
    try:
        z = np.asarray(z_source, dtype=complex).ravel()
        nf = np.asarray(nf_db, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise FitError(f"source-pull data are not numbers: {error}") from None

    if z.size != nf.size:
        raise FitError(f"{z.size} source impedances for {nf.size} noise figures")
    if z.size < MIN_POINTS:
        raise FitError(f"{z.size} source impedances, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(nf))):
        raise FitError("source-pull data hold a non-finite value")
    if np.any(z.real <= 0.0):
        raise FitError("every source resistance must be positive")

    distance = np.abs(z[:, None] - z[None, :])
    scale = np.maximum(np.abs(z[:, None]), np.abs(z[None, :]))
    close = np.triu(distance <= DUPLICATE_REL * scale, k=1)
    if np.any(close):
        first, second = np.argwhere(close)[0]
        raise FitError(f"source impedance {z[first]} appears at points {first} and {second}")
    return z, nf


def fit(z_source, nf_db):
    """Fmin, Rn and Yopt from noise figures (dB) at source impedances (ohm).

    The method is that of R. Q. Lane, "The determination of device noise
    parameters", Proc. IEEE, 1969. The noise factor is written as

        F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs

    with A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2 and D = -2 Rn Bopt,
    which is linear in A, B, C and D.
    """
    z, nf = _checked_inputs(z_source, nf_db)
    y = 1.0 / z
    g, b = y.real, y.imag
    factor = 10.0 ** (nf / 10.0)

    # Lane system
    basis = np.column_stack([np.ones_like(g), g + b**2 / g, 1.0 / g, b / g])

    # Rows are weighted by 1/F so that the misfit is relative, close to a
    # uniform error in dB. Columns are scaled to unit norm before the
    # condition check so that the limit does not depend on the units.
    weighted = basis / factor[:, None]
    norms = np.linalg.norm(weighted, axis=0)
    scaled = weighted / norms
    singular = np.linalg.svd(scaled, compute_uv=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0.0 else math.inf
    if condition > CONDITION_MAX:
        raise FitError(
            f"source impedances do not separate the four parameters "
            f"(condition number {condition:.3g}, limit {CONDITION_MAX:.3g})"
        )

    solution, *_ = np.linalg.lstsq(scaled, np.ones_like(factor), rcond=None)
    a, rn, c, d = solution / norms

    # Misfit
    model = basis @ np.array([a, rn, c, d])
    if np.any(model <= 0.0):
        raise FitError("fitted noise factor is not positive at every source impedance")
    residual_db = math.sqrt(np.mean((10.0 * np.log10(model) - nf) ** 2))
    if residual_db > RESIDUAL_DB:
        raise FitError(
            f"rms residual {residual_db:.4f} dB exceeds {RESIDUAL_DB} dB"
        )

    # Physical limits
    if rn <= 0.0:
        raise FitError(f"non-physical fit: Rn = {rn:.4g} ohm")
    b_opt = -d / (2.0 * rn)
    g_opt_squared = c / rn - b_opt**2
    if g_opt_squared <= 0.0:
        raise FitError(f"non-physical fit: Gopt^2 = {g_opt_squared:.4g} S^2")
    g_opt = math.sqrt(g_opt_squared)
    fmin = a + 2.0 * rn * g_opt
    if fmin < 1.0:
        raise FitError(f"non-physical fit: Fmin = {fmin:.5f} as a factor")
    if fmin - 1.0 > 4.0 * rn * g_opt:
        raise FitError(
            f"non-physical fit: Fmin - 1 = {fmin - 1.0:.4g} "
            f"exceeds 4 Rn Gopt = {4.0 * rn * g_opt:.4g}"
        )

    return NoiseParameters(
        fmin_db=10.0 * math.log10(fmin),
        rn_ohm=float(rn),
        y_opt=complex(g_opt, b_opt),
    )
