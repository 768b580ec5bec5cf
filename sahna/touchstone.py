# ==============================================================================
# touchstone.py  Touchstone 2.0 files with noise parameters
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

REFERENCES = (50.0, 200.0)   # ohm, rf_in and rf_out
PORTS      = ("rf_in", "rf_out")
VERSION    = "2.0"
SUFFIX     = ".s2p"
ROUND_TRIP = 1e-9            # S and Fmin (dB) absolute, the others relative


class TouchstoneError(ValueError):
    """A sweep or a Touchstone file that is missing, garbled or off its references."""


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def _on_grid(name, values, points, shape=(), kind=float):
    try:
        array = np.array(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise TouchstoneError(f"{name} is not numeric: {error}") from None
    if array.shape != (points,) + shape:
        raise TouchstoneError(f"{name} has shape {array.shape}, not {(points,) + shape}")
    if not np.all(np.isfinite(array)):
        raise TouchstoneError(f"{name} holds a value that is not finite")
    return array


@dataclass(frozen=True)
class Sweep:
    """S-parameters referred to 50 and 200 ohm, and the noise parameters, on one grid."""

    frequency: np.ndarray   # Hz
    s: np.ndarray           # (points, 2, 2)
    fmin_db: np.ndarray
    rn: np.ndarray          # ohm
    y_opt: np.ndarray       # S

    def __post_init__(self):
        try:
            frequency = np.array(self.frequency, dtype=float)
        except (TypeError, ValueError) as error:
            raise TouchstoneError(f"frequency is not numeric: {error}") from None
        if frequency.ndim != 1 or frequency.size == 0:
            raise TouchstoneError("frequency must be a non-empty 1-D array")
        points = frequency.size
        frequency = _on_grid("frequency", frequency, points)
        if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
            raise TouchstoneError("frequency must be positive and rising")

        s = _on_grid("s", self.s, points, (2, 2), complex)
        fmin_db = _on_grid("fmin_db", self.fmin_db, points)
        rn = _on_grid("rn", self.rn, points)
        y_opt = _on_grid("y_opt", self.y_opt, points, kind=complex)
        if np.any(fmin_db < 0.0) or np.any(rn <= 0.0) or np.any(y_opt.real <= 0.0):
            raise TouchstoneError("Fmin must be at least 0 dB, Rn and G_opt positive")

        for name, value in (("frequency", frequency), ("s", s), ("fmin_db", fmin_db),
                            ("rn", rn), ("y_opt", y_opt)):
            object.__setattr__(self, name, value)

    def gamma_opt(self):
        """Optimum source reflection coefficient, referred to port 1."""
        z_opt = 1.0 / self.y_opt
        return (z_opt - REFERENCES[0]) / (z_opt + REFERENCES[0])

    def at(self, frequency):
        """Index of a grid point, which must lie within 1 Hz of frequency."""
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > 1.0:
            raise TouchstoneError(f"{frequency:.6g} Hz is not on the grid")
        return index


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

def network(sweep, comments=()):
    frequency = skrf.Frequency.from_f(sweep.frequency, unit="hz")
    frequency.unit = "ghz"
    result = skrf.Network(frequency=frequency, s=sweep.s, z0=list(REFERENCES))
    result.port_names = list(PORTS)
    result.comments = "\n".join(f" {line}" for line in comments)

    # skrf writes Gamma_opt on port 1's reference and reads it back on the
    # option line's R, which it also takes from port 1, so rf_in stays port 1.
    result.set_noise_a(frequency.copy(), sweep.fmin_db, sweep.gamma_opt(), sweep.rn)
    return result


def from_network(source):
    if source.nports != 2:
        raise TouchstoneError(f"{source.nports} ports, not 2")
    references = np.broadcast_to(REFERENCES, source.z0.shape)
    if not np.allclose(source.z0, references, rtol=1e-12, atol=0.0):
        raise TouchstoneError(f"references are {source.z0[0]}, not {REFERENCES} ohm")
    if not source.noisy:
        raise TouchstoneError("no noise parameters")
    if not np.allclose(source.noise_freq.f, source.f, rtol=1e-12, atol=0.0):
        raise TouchstoneError("the noise data are not on the grid of the S-parameters")
    return Sweep(frequency=source.f, s=source.s, fmin_db=source.nfmin_db,
                 rn=source.rn, y_opt=source.y_opt)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write(sweep, path, comments=()):
    path = Path(path)
    if path.suffix.lower() != SUFFIX:
        raise TouchstoneError(f"{path}: a two-port file must end in {SUFFIX}")
    path.parent.mkdir(parents=True, exist_ok=True)
    network(sweep, comments).write_touchstone(filename=str(path), version=VERSION, form="ri")
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    # skrf's reader raises whatever its parser meets, down to EOFError from
    # its pickle fallback on an empty file, so every error is turned into one.
    try:
        source = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: {type(error).__name__}: {error}") from None
    try:
        return from_network(source)
    except TouchstoneError as error:
        raise TouchstoneError(f"{path}: {error}") from None


def differences(expected, found):
    """Largest misfit of each quantity between two sweeps on one grid."""
    if found.frequency.shape != expected.frequency.shape:
        raise TouchstoneError(f"{found.frequency.size} points, not {expected.frequency.size}")
    return {"frequency": np.max(np.abs(found.frequency / expected.frequency - 1.0)),
            "s":         np.max(np.abs(found.s - expected.s)),
            "fmin_db":   np.max(np.abs(found.fmin_db - expected.fmin_db)),
            "rn":        np.max(np.abs(found.rn / expected.rn - 1.0)),
            "y_opt":     np.max(np.abs(found.y_opt - expected.y_opt) / np.abs(expected.y_opt))}


def check(expected, path):
    """The sweep read back from path, which must match expected within ROUND_TRIP."""
    found = read(path)
    misfits = differences(expected, found)
    worst = max(misfits, key=misfits.get)
    if not misfits[worst] <= ROUND_TRIP:
        raise TouchstoneError(f"{path}: {worst} read back off by {misfits[worst]:.3g}")
    return found, misfits
