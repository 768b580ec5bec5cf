# ==============================================================================
# compression.py  Input P1dB and off-switch margin of a power sweep
# ==============================================================================

import math

import numpy as np

DROP_DB = 1.0
MOVE_V  = 0.1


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

def node_move_level(pin_dbm, node_means, move_v=MOVE_V):
    """Lowest input level where any node's mean has moved by move_v.

    node_means maps a node name to its mean voltage at each level. Returns
    (level, node, reached); a sweep in which no node moves that far gives the
    last level, no node and reached False.
    """
    levels = _levels(pin_dbm)
    means = _nodes("node means", node_means, levels)
    found = {}
    for node, mean in means.items():
        level = _crossing(levels, np.abs(mean - mean[0]) - move_v)
        if level is not None:
            found[node] = level
    if not found:
        return float(levels[-1]), None, False
    node = min(found, key=found.get)
    return found[node], node, True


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

def switch_margin(p1db_dbm, p1db_reached, moved_dbm, moved_reached):
    """Margin (dB) of the first 0.1 V node move above the P1dB.

    A node that holds to the end of the sweep gives a margin counted from the
    sweep end, which is below the true one, so a row can only fail wrongly.
    A P1dB beyond the sweep would make the margin an upper bound, and that
    raises, because no min row may be judged on it.
    """
    for name, value in (("P1dB", p1db_dbm), ("node move level", moved_dbm)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    if not p1db_reached:
        raise ValueError("the gain has not fallen 1 dB by the end of the sweep, so the "
                         "switches are not checked up to the P1dB; extend the sweep")
    return moved_dbm - p1db_dbm
