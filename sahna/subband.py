# ==============================================================================
# subband.py  Sub-band coverage of the eight tuning codes
# ==============================================================================

import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Sweep grid and limits
# ------------------------------------------------------------------------------

SWEEP_START_MHZ = 1200
SWEEP_STOP_MHZ  = 3400
SWEEP_STEP_MHZ  = 10
BAND_LOW_MHZ    = 1700
BAND_HIGH_MHZ   = 2700
S11_LIMIT_DB    = -6.0
MIN_CODES       = 2

COLUMNS = ("frequency", "nf_db", "s11_db", "s21_db")
GRID_MHZ = np.arange(SWEEP_START_MHZ, SWEEP_STOP_MHZ + 1, SWEEP_STEP_MHZ)
BAND_MASK = (GRID_MHZ >= BAND_LOW_MHZ) & (GRID_MHZ <= BAND_HIGH_MHZ)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SubBand:
    """Sub-band of one code. Edges, width and centre are nan when unknown."""

    code: int
    low_ghz: float
    high_ghz: float
    centre_ghz: float
    width_mhz: float
    nf_min_db: float
    nf_min_ghz: float
    nf_centre_db: float

    @property
    def empty(self):
        return math.isnan(self.low_ghz)

    @property
    def has_centre(self):
        return not math.isnan(self.centre_ghz)


@dataclass(frozen=True)
class BandReport:
    """Coverage figures of all codes over the 1.7 to 2.7 GHz band."""

    uncovered_mhz: float
    overlap_min_mhz: float
    centre_step_min_mhz: float
    s21_centre_min_db: float
    nf_max_db: float
    s11_max_db: float
    subbands: tuple

    def figures(self):
        return {
            "uncovered_mhz":       self.uncovered_mhz,
            "overlap_min_mhz":     self.overlap_min_mhz,
            "centre_step_min_mhz": self.centre_step_min_mhz,
            "s21_centre_min_db":   self.s21_centre_min_db,
            "nf_max_db":           self.nf_max_db,
            "s11_max_db":          self.s11_max_db,
        }


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def grid_mhz(frequency_hz):
    """Integer MHz of a sweep that must lie exactly on the band bench grid.

    Frequencies are rounded to the nearest Hz before they are compared, so a
    print error below half a hertz is tolerated.
    """
    hertz = np.rint(np.asarray(frequency_hz, dtype=float))
    if hertz.ndim != 1 or not np.all(np.isfinite(hertz)):
        raise ValueError("frequency must be a finite 1-D sweep")
    if hertz.shape != GRID_MHZ.shape or not np.array_equal(hertz, GRID_MHZ * 1e6):
        raise ValueError(
            f"frequency is off the grid of {SWEEP_START_MHZ} to {SWEEP_STOP_MHZ} MHz "
            f"in {SWEEP_STEP_MHZ} MHz steps")
    return GRID_MHZ.copy()


def _column(sweep, name, code):
    if name not in sweep:
        raise ValueError(f"code {code}: no {name} column")
    values = np.asarray(sweep[name], dtype=float)
    if values.ndim != 1:
        raise ValueError(f"code {code}: {name} is not a 1-D sweep")
    if values.size != GRID_MHZ.size:
        raise ValueError(f"code {code}: {name} has {values.size} points, not {GRID_MHZ.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"code {code}: {name} is not finite")
    return values


def _arrays(sweeps):
    if isinstance(sweeps, Mapping):
        raise ValueError("sweeps must be a sequence in code order")
    sweeps = list(sweeps or [])
    if len(sweeps) < MIN_CODES:
        raise ValueError(f"at least {MIN_CODES} codes are needed")
    nf, s11, s21 = [], [], []
    for code, sweep in enumerate(sweeps):
        if sweep is None:
            raise ValueError(f"code {code}: no sweep")
        frequency = _column(sweep, "frequency", code)
        try:
            grid_mhz(frequency)
        except ValueError as error:
            raise ValueError(f"code {code}: {error}") from None
        nf.append(_column(sweep, "nf_db", code))
        s11.append(_column(sweep, "s11_db", code))
        s21.append(_column(sweep, "s21_db", code))
    return np.array(nf), np.array(s11), np.array(s21)


def _limit(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite")
    return value


# ------------------------------------------------------------------------------
# Grid helpers
# ------------------------------------------------------------------------------

def interpolate(frequency_hz, values, at_hz):
    """Value at a frequency inside the grid, linear in dB between points."""
    mhz = grid_mhz(frequency_hz)
    values = np.asarray(values, dtype=float)
    if values.shape != mhz.shape:
        raise ValueError("values and frequency differ in length")
    at_mhz = float(at_hz) / 1e6
    if not math.isfinite(at_mhz) or at_mhz < mhz[0] or at_mhz > mhz[-1]:
        raise ValueError(f"{at_hz} Hz is outside the sweep")
    return float(np.interp(at_mhz, mhz, values))


def _worst_of_best(values, usable):
    """Highest over the band of the lowest usable value at each frequency."""
    best = np.where(usable, values, np.inf).min(axis=0)[BAND_MASK]
    if np.any(np.isinf(best)):
        return math.nan
    return float(best.max())


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def analyse_band(sweeps, nf_limit_db, s11_limit_db=S11_LIMIT_DB):
    """Sub-bands and coverage figures of a set of tuning codes.

    sweeps holds one mapping per code, in code order, with the columns
    frequency (Hz), nf_db, s11_db and s21_db on the 1.20 to 3.40 GHz grid.
    The sub-band of a code is the set of grid points where NF is at most
    nf_limit_db and S11 is at most s11_limit_db. Its width is the span from
    its lowest to its highest point, holes included.

    uncovered_mhz is 10 MHz times the number of grid points from 1.70 to
    2.70 GHz (101 points) that lie in no sub-band. overlap_min_mhz is the
    least of (highest point of code k) - (lowest point of code k+1), negative
    for a gap. centre_step_min_mhz is the least rise of the centre from code
    k to k+1. s21_centre_min_db is the least S21 at a centre, interpolated
    linearly in dB. These three are nan when any code has no known centre,
    which is the case for an empty sub-band or one that reaches the first or
    last point of the sweep.

    nf_max_db is the worst over the band of the lowest NF among the codes
    that meet the S11 limit at each frequency, and s11_max_db the worst of
    the lowest S11 among the codes that meet the NF limit. Each is nan when
    some band frequency has no such code.
    """
    nf_limit = _limit(nf_limit_db, "nf_limit_db")
    s11_limit = _limit(s11_limit_db, "s11_limit_db")
    nf, s11, s21 = _arrays(sweeps)
    mhz = GRID_MHZ.astype(float)

    nf_ok = nf <= nf_limit
    s11_ok = s11 <= s11_limit
    inside = nf_ok & s11_ok

    # per-code sub-bands
    subbands, edges = [], []
    for code in range(len(nf)):
        points = np.flatnonzero(inside[code])
        best = int(np.argmin(nf[code]))
        low = high = centre = width = nf_centre = math.nan
        if points.size:
            low_mhz, high_mhz = int(GRID_MHZ[points[0]]), int(GRID_MHZ[points[-1]])
            low, high = low_mhz / 1e3, high_mhz / 1e3
            width = float(high_mhz - low_mhz)
            if points[0] > 0 and points[-1] < GRID_MHZ.size - 1:
                edges.append((low_mhz, high_mhz))
                centre_mhz = (low_mhz + high_mhz) / 2
                centre = centre_mhz / 1e3
                nf_centre = float(np.interp(centre_mhz, mhz, nf[code]))
        subbands.append(SubBand(
            code=code,
            low_ghz=low,
            high_ghz=high,
            centre_ghz=centre,
            width_mhz=width,
            nf_min_db=float(nf[code][best]),
            nf_min_ghz=float(GRID_MHZ[best]) / 1e3,
            nf_centre_db=nf_centre,
        ))

    # band coverage
    covered = inside.any(axis=0)[BAND_MASK]
    uncovered = float(SWEEP_STEP_MHZ * np.count_nonzero(~covered))

    # adjacent codes
    overlap_min = step_min = s21_centre_min = math.nan
    if len(edges) == len(subbands):
        pairs = list(zip(edges[:-1], edges[1:]))
        overlap_min = float(min(lower[1] - upper[0] for lower, upper in pairs))
        step_min = min((sum(upper) - sum(lower)) / 2 for lower, upper in pairs)
        s21_centre_min = min(float(np.interp(sum(pair) / 2, mhz, s21[code]))
                             for code, pair in enumerate(edges))

    return BandReport(
        uncovered_mhz=uncovered,
        overlap_min_mhz=overlap_min,
        centre_step_min_mhz=float(step_min),
        s21_centre_min_db=s21_centre_min,
        nf_max_db=_worst_of_best(nf, s11_ok),
        s11_max_db=_worst_of_best(s11, nf_ok),
        subbands=tuple(subbands),
    )


def figure_lines(report):
    """Figure lines of a band report: the coverage figures, then each code's sub-band."""
    lines = list(report.figures().items())
    for band in report.subbands:
        prefix = f"code{band.code}"
        lines += [
            (f"{prefix}_low_ghz",      band.low_ghz),
            (f"{prefix}_high_ghz",     band.high_ghz),
            (f"{prefix}_centre_ghz",   band.centre_ghz),
            (f"{prefix}_width_mhz",    band.width_mhz),
            (f"{prefix}_nf_min_db",    band.nf_min_db),
            (f"{prefix}_nf_centre_db", band.nf_centre_db),
        ]
    return lines
