# ==============================================================================
# compression.py  Input P1dB and off-switch margin of a power sweep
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
