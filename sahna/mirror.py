# ==============================================================================
# mirror.py  Core current ratio and loop margins of the bias
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from sahna.tables import read_table

# core current over the reference, as circuits/bias.sp sizes M3 and M4
DESIGN_RATIO = 64.0

OPERATING_COLUMNS = ("core_a", "reference_a", "headroom_v")
VOLTAGE_COLUMNS   = ("frequency", "source_re", "source_im", "load_re", "load_im")
CURRENT_COLUMNS   = ("frequency", "probe_re", "probe_im")

# a negative feedback loop starts near 0 degrees, a positive one near 180
DC_PHASE_LIMIT_DEG = 90.0
GRID_TOLERANCE     = 1e-9


@dataclass(frozen=True)
class Ratio:
    core_ma: float
    reference_ua: float
    ratio: float
    error_pct: float


@dataclass(frozen=True)
class Margin:
    """Least phase margin over the unity-gain crossings, and where it occurs.

    dc_gain_db is the gain at the sweep's lowest frequency.
    """

    phase_margin_deg: float
    unity_gain_hz: float
    dc_gain_db: float
    crossings: int


# ------------------------------------------------------------------------------
# Ratio to the reference
# ------------------------------------------------------------------------------

def ratio(core_a, reference_a, design=DESIGN_RATIO):
    """Core current over the reference and its error from the designed ratio."""
    for name, value in (("core current", core_a), ("reference current", reference_a), ("design ratio", design)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value}")
    value = core_a / reference_a
    return Ratio(core_a * 1e3, reference_a * 1e6, value, abs(value / design - 1) * 100)


def read_operating_point(path):
    """Core current, reference current and the reference source's headroom to vdd."""
    table = read_table(path, OPERATING_COLUMNS)
    if len(table["core_a"]) != 1:
        raise ValueError(f"{path}: {len(table['core_a'])} rows, an operating point has one")
    return tuple(table[name][0] for name in OPERATING_COLUMNS)


# ------------------------------------------------------------------------------
# Loop gain by Tian's method
# ------------------------------------------------------------------------------

def tian(source_v, load_v, probe_i):
    """Loop gain from the two runs of a probe that breaks the loop.

    The probe is a voltage source in series, its positive end on the load side
    (the loop's input), with a current source into the load side beside it.
    source_v and load_v are the node voltages on either side in the run with
    1 V from the voltage source. probe_i is the current through the voltage
    source from its positive end, so into the source side, in the run with 1 A
    from the current source. A positive real result is negative feedback.
    """
    source_v, load_v, probe_i = (np.asarray(value, dtype=complex) for value in (source_v, load_v, probe_i))
    if not (source_v.shape == load_v.shape == probe_i.shape) or source_v.ndim != 1 or source_v.size == 0:
        raise ValueError("the probe's three vectors must be 1-D and of one length")
    if not all(np.all(np.isfinite(value)) for value in (source_v, load_v, probe_i)):
        raise ValueError("the probe's vectors are not finite")
    if np.any(load_v == 0) or np.any(probe_i == 1):
        raise ValueError("the probe reads no signal on the load side")

    voltage_ratio = -source_v / load_v
    current_ratio = probe_i / (1 - probe_i)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency_hz, loop_gain):
    """Least phase margin over every downward unity crossing of the loop gain.

    The magnitude is interpolated in log-log and the phase linearly in log
    frequency between the points either side of each crossing. The sweep must
    start with negative feedback above unity gain and end below it.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be 1-D, of one length and two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gain)):
        raise ValueError("frequency or loop gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise ValueError("the loop gain is zero at a point")

    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= DC_PHASE_LIMIT_DEG:
        raise ValueError(f"the loop gain starts at {phase[0]:.1f} degrees, so the loop is not negative feedback")
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain starts at {magnitude[0]:.3g}, below unity")
    if magnitude[-1] >= 1:
        raise ValueError(f"the loop gain ends at {magnitude[-1]:.3g}, so the sweep misses its unity crossing")

    worst = None
    count = 0
    for index in np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)):
        low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
        share = low / (low - high)
        log_f = math.log(frequency[index]) + share * (math.log(frequency[index + 1]) - math.log(frequency[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        count += 1
        if worst is None or margin < worst[0]:
            worst = (float(margin), math.exp(log_f))
    return Margin(worst[0], worst[1], 20 * math.log10(magnitude[0]), count)


def read_loop(voltage_path, current_path):
    """Frequency and loop gain from the mirror bench's two probe tables."""
    voltage = read_table(voltage_path, VOLTAGE_COLUMNS)
    current = read_table(current_path, CURRENT_COLUMNS)
    frequency = np.asarray(voltage["frequency"])
    other = np.asarray(current["frequency"])
    if frequency.size != other.size or np.any(np.abs(other / frequency - 1) > GRID_TOLERANCE):
        raise ValueError(f"{voltage_path} and {current_path} are on different frequency grids")
    source = np.asarray(voltage["source_re"]) + 1j * np.asarray(voltage["source_im"])
    load = np.asarray(voltage["load_re"]) + 1j * np.asarray(voltage["load_im"])
    probe = np.asarray(current["probe_re"]) + 1j * np.asarray(current["probe_im"])
    return frequency, tian(source, load, probe)
