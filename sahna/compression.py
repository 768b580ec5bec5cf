# ==============================================================================
# compression.py  Input P1dB, off-switch margin and device voltages
# ==============================================================================

import math

import numpy as np

DROP_DB        = 1.0
MOVE_V         = 0.1
SETTLE_SHARE   = 0.02
SETTLE_FLOOR_V = 5e-3


def _levels(pin_dbm):
    levels = np.asarray(pin_dbm, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("the sweep needs at least 2 input levels")
    if not np.all(np.isfinite(levels)):
        raise ValueError("an input level is not finite")
    if np.any(np.diff(levels) <= 0.0):
        raise ValueError("input levels are not strictly increasing")
    return levels


def _column(name, values, levels):
    array = np.asarray(values, dtype=float)
    if array.shape != levels.shape:
        raise ValueError(f"{name} has {array.size} values for {levels.size} input levels")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _nodes(name, nodes, levels):
    if not nodes:
        raise ValueError(f"no {name} given")
    return {node: _column(f"{name} of {node}", values, levels) for node, values in nodes.items()}


def _crossing(levels, excess):
    """Lowest level where excess reaches 0, interpolated, or None."""
    above = np.flatnonzero(excess >= 0.0)
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        return float(levels[0])
    fraction = -excess[index - 1] / (excess[index] - excess[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


# ------------------------------------------------------------------------------
# Gain and 1 dB compression
# ------------------------------------------------------------------------------

def gain_db(pin_dbm, amplitude_v, load_ohm=200.0):
    """Transducer gain from the available input power to the load."""
    levels = _levels(pin_dbm)
    amplitude = _column("output amplitude", amplitude_v, levels)
    if np.any(amplitude <= 0.0):
        raise ValueError("output amplitude must be positive")
    if not load_ohm > 0.0:
        raise ValueError("load resistance must be positive")
    pout_dbm = 10.0 * np.log10(amplitude ** 2 / (2.0 * load_ohm) / 1e-3)
    return pout_dbm - levels


def compression_point(pin_dbm, gain, drop_db=DROP_DB):
    """Input level where the gain is drop_db below its value at the first level.

    Returns (level, reached). When the gain never falls that far, the level is
    the last of the sweep and reached is False.
    """
    levels = _levels(pin_dbm)
    gain = _column("gain", gain, levels)
    level = _crossing(levels, gain[0] - drop_db - gain)
    if level is None:
        return float(levels[-1]), False
    return level, True


# ------------------------------------------------------------------------------
# Off-unit nodes
# ------------------------------------------------------------------------------

def node_shift(idle, held):
    """Largest shift (V) of a node's settled mean from its idle mean, and its node.

    idle and held map a node name to its mean voltage at the smallest level
    and in the settled run at the top level.
    """
    if not idle or set(idle) != set(held):
        raise ValueError("idle and held means must name the same nodes")
    shifts = {}
    for node in idle:
        pair = np.array([idle[node], held[node]], dtype=float)
        if not np.all(np.isfinite(pair)):
            raise ValueError(f"a mean of {node} is not finite")
        shifts[node] = abs(float(pair[1] - pair[0]))
    node = max(shifts, key=shifts.get)
    return shifts[node], node


def unsettled_nodes(idle, first, second, share=SETTLE_SHARE, floor_v=SETTLE_FLOOR_V):
    """Nodes whose mean still moves between two windows of the hold run.

    A node may change by share of its shift from idle, or by floor_v, whichever
    is larger.
    """
    if not idle or not set(idle) == set(first) == set(second):
        raise ValueError("the windows must name the same nodes")
    moving = []
    for node in idle:
        allowed = max(floor_v, share * abs(second[node] - idle[node]))
        if not math.isfinite(first[node] + second[node] + idle[node]):
            raise ValueError(f"a mean of {node} is not finite")
        if abs(second[node] - first[node]) > allowed:
            moving.append(node)
    return moving


def lowest_node_voltage(pin_dbm, node_minima, up_to_dbm):
    """Lowest node voltage over the levels up to up_to_dbm, and its node.

    Between two levels the minimum is interpolated at up_to_dbm.
    """
    levels = _levels(pin_dbm)
    minima = _nodes("node minima", node_minima, levels)
    if not math.isfinite(up_to_dbm) or not levels[0] <= up_to_dbm <= levels[-1]:
        raise ValueError(f"{up_to_dbm} dBm is outside the sweep")

    lowest, lowest_node = math.inf, None
    for node, minimum in minima.items():
        kept = minimum[levels <= up_to_dbm]
        value = min(float(kept.min()), float(np.interp(up_to_dbm, levels, minimum)))
        if value < lowest:
            lowest, lowest_node = value, node
    return lowest, lowest_node


# ------------------------------------------------------------------------------
# Device terminal voltages
# ------------------------------------------------------------------------------

def _waveforms(terminals):
    """Terminal waveforms as rows of equal length, where a constant terminal may be a number."""
    arrays = [np.atleast_1d(np.asarray(terminal, dtype=float)) for terminal in terminals]
    if any(array.ndim != 1 or array.size == 0 for array in arrays):
        raise ValueError("a terminal waveform is empty or not one-dimensional")
    try:
        rows = np.broadcast_arrays(*arrays)
    except ValueError:
        raise ValueError("terminal waveforms differ in length") from None
    stacked = np.vstack(rows)
    if not np.all(np.isfinite(stacked)):
        raise ValueError("a terminal waveform holds a value that is not finite")
    return stacked


def terminal_span(drain, gate, source, body):
    """Largest voltage between any two of the four terminals over the waveform.

    At each instant the largest of the six pair voltages is the highest
    terminal less the lowest.
    """
    stacked = _waveforms((drain, gate, source, body))
    return float(np.max(stacked.max(axis=0) - stacked.min(axis=0)))


def junction_forward_bias(kind, drain, source, body):
    """Largest forward bias (V) of the drain and source junctions, negative when reversed.

    An nfet's junctions conduct when the body rises above drain or source, a
    pfet's when drain or source rises above the body.
    """
    drain, source, body = _waveforms((drain, source, body))
    if kind == "n":
        forward = np.maximum(body - drain, body - source)
    elif kind == "p":
        forward = np.maximum(drain - body, source - body)
    else:
        raise ValueError(f"device kind {kind!r} is neither n nor p")
    return float(forward.max())


def highest_up_to(pin_dbm, device_peaks, up_to_dbm):
    """Highest peak over the levels up to up_to_dbm, and its device.

    Between two levels the peak is interpolated at up_to_dbm, as the node
    minima are in lowest_node_voltage.
    """
    levels = _levels(pin_dbm)
    peaks = _nodes("device peaks", device_peaks, levels)
    if not math.isfinite(up_to_dbm) or not levels[0] <= up_to_dbm <= levels[-1]:
        raise ValueError(f"{up_to_dbm} dBm is outside the sweep")

    highest, highest_device = -math.inf, None
    for device, peak in peaks.items():
        kept = peak[levels <= up_to_dbm]
        value = max(float(kept.max()), float(np.interp(up_to_dbm, levels, peak)))
        if value > highest:
            highest, highest_device = value, device
    return highest, highest_device


def survive_level(pin_dbm, device_peaks, limit_v):
    """Highest level at which every device is within limit_v there and at every lower level.

    Each device's peak is interpolated between the last level within the limit
    and the first beyond it, and the lowest crossing is taken. Returns (level,
    below_sweep, beyond_sweep): a device already beyond the limit at the first
    level gives that level and below_sweep, and no device beyond it at the
    last level gives that level and beyond_sweep. A peak equal to the limit is
    within it.
    """
    levels = _levels(pin_dbm)
    peaks = _nodes("device peaks", device_peaks, levels)
    if not math.isfinite(limit_v) or limit_v <= 0.0:
        raise ValueError(f"voltage limit {limit_v} is not a positive number")

    lowest = math.inf
    for peak in peaks.values():
        beyond = np.flatnonzero(peak > limit_v)
        if beyond.size == 0:
            continue
        index = int(beyond[0])
        if index == 0:
            return float(levels[0]), True, False
        fraction = (limit_v - peak[index - 1]) / (peak[index] - peak[index - 1])
        lowest = min(lowest, float(levels[index - 1] + fraction * (levels[index] - levels[index - 1])))
    if lowest == math.inf:
        return float(levels[-1]), False, True
    return lowest, False, False


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def switch_margin(p1db_dbm, p1db_reached, top_dbm, shift_v, move_v=MOVE_V):
    """Margin (dB) of the off nodes above the P1dB.

    The nodes are settled at the top level only. When none has moved by move_v
    there, the margin is counted from the top level, which is below the true
    one, so a row can only fail wrongly. A node that has moved leaves the level
    of its move unknown, and a P1dB beyond the sweep would make the margin an
    upper bound; both raise, because no min row may be judged on them.
    """
    for name, value in (("P1dB", p1db_dbm), ("top level", top_dbm), ("node shift", shift_v)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    if not p1db_reached:
        raise ValueError("the gain has not fallen 1 dB by the end of the sweep, so the "
                         "switches are not checked up to the P1dB; extend the sweep")
    if shift_v >= move_v:
        raise ValueError(f"an off node moves {shift_v:.3f} V at {top_dbm:g} dBm, so the level of "
                         f"its {move_v:g} V move is not known; settle lower levels as well")
    return top_dbm - p1db_dbm
