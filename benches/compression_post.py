# ==============================================================================
# compression_post.py  P1dB and off-switch margin of the compression bench
# ==============================================================================

import os
import sys

import numpy as np

from sahna.compression import (compression_point, gain_db, lowest_node_voltage, node_shift,
                               switch_margin, unsettled_nodes)
from sahna.tables import TableError, read_table
from sahna.twotone import tone_amplitude

TONE_HZ  = 2.2e9
WINDOW_S = 10e-9
LEVELS   = [-20] + list(range(-8, 9, 2))
NODES    = ["na0", "na1", "na2", "nb0", "nb1", "nb2"]
COLUMNS  = ["time", "vout"] + NODES

# hold run: two windows, 80 ns apart, each 20 ns long
HOLD_WINDOWS  = ((400e-9, 420e-9), (480e-9, 500e-9))
HOLD_GAIN_DB  = 0.05


def window_figures(table, start, stop):
    """Output amplitude, and the lowest and mean voltage of each node, over a window."""
    time = np.array(table["time"])
    half_step = 0.5 * np.median(np.diff(time))
    keep = (time >= start - half_step) & (time < stop - half_step)
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"no samples from {start:.3g} s to {stop:.3g} s")
    amplitude = tone_amplitude(time[keep], np.array(table["vout"])[keep], TONE_HZ)
    nodes = {node: np.array(table[node])[keep] for node in NODES}
    return (amplitude, {node: float(values.min()) for node, values in nodes.items()},
            {node: float(values.mean()) for node, values in nodes.items()})


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("compression_post: SIGNOFF_DIR is not set")

    amplitude, minima, means = [], {node: [] for node in NODES}, []
    try:
        for level in LEVELS:
            table = read_table(os.path.join(folder, f"compression_{level}.txt"), COLUMNS)
            start = table["time"][0]
            tone, lowest, mean = window_figures(table, start, start + WINDOW_S)
            amplitude.append(tone)
            means.append(mean)
            for node in NODES:
                minima[node].append(lowest[node])
        hold = read_table(os.path.join(folder, "compression_hold.txt"), COLUMNS)
        (_, _, first), (hold_tone, _, held) = [window_figures(hold, *window) for window in HOLD_WINDOWS]
    except (TableError, ValueError) as error:
        sys.exit(f"compression_post: {error}")

    # settling of the hold run, and of the short runs' gain at the top level
    try:
        moving = unsettled_nodes(means[0], first, held)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    settle_db = abs(20 * np.log10(hold_tone / amplitude[-1]))
    print(f"settle_node_mv = {1e3 * max(abs(held[node] - first[node]) for node in NODES):.4f}")
    print(f"settle_gain_db = {settle_db:.5f}")
    if moving or settle_db > HOLD_GAIN_DB:
        sys.exit(f"compression_post: {', '.join(moving) or 'no node'} still moves in the hold run and "
                 f"the gain differs by {settle_db:.3f} dB from the short run, so the sweep has not settled")

    # compression and off nodes
    try:
        gain = gain_db(LEVELS, amplitude)
        p1db, p1db_reached = compression_point(LEVELS, gain)
        shift, shift_node = node_shift(means[0], held)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"gain_small_db = {gain[0]:.4f}")
    print(f"p1db_dbm = {p1db:.4f}")
    print(f"p1db_beyond_sweep = {0 if p1db_reached else 1}")
    print(f"node_shift_top_v = {shift:.5f}")
    print(f"node_shift_top_node = {NODES.index(shift_node)}")
    for node in NODES:
        print(f"{node}_idle_v = {means[0][node]:.4f}")
        print(f"{node}_held_v = {held[node]:.4f}")

    # the margin is counted from the top level, a lower bound when the nodes hold there
    try:
        margin = switch_margin(p1db, p1db_reached, LEVELS[-1], shift)
        lowest, lowest_node = lowest_node_voltage(LEVELS, minima, p1db)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"node_moved_dbm = {LEVELS[-1]:.4f}")
    print("node_held_to_end = 1")
    print(f"node_min_v = {lowest:.4f}")
    print(f"node_min_node = {NODES.index(lowest_node)}")
    print(f"margin_db = {margin:.4f}")


if __name__ == "__main__":
    main()
