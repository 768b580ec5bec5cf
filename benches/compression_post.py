# ==============================================================================
# compression_post.py  P1dB and off-switch margin of the compression bench
# ==============================================================================

import os
import sys

import numpy as np

from sahna.compression import (compression_point, gain_db, lowest_node_voltage, node_move_level,
                               switch_margin)
from sahna.tables import TableError, read_table
from sahna.twotone import tone_amplitude

TONE_HZ  = 2.2e9
WINDOW_S = 20e-9
LEVELS   = list(range(-20, 1))
NODES    = ["n0", "n1", "n2"]
COLUMNS  = ["time", "vout"] + NODES

# settling check: 0 dBm again with twice the settling time
CHECK_LEVEL    = 0
CHECK_SHARE    = 0.02
CHECK_FLOOR_MV = 1.0
CHECK_GAIN_DB  = 0.05


def level_figures(path):
    """Output amplitude, and the lowest and mean voltage of each node, over the window."""
    table = read_table(path, COLUMNS)
    time = np.array(table["time"])
    keep = time < time[0] + WINDOW_S - 0.5 * np.median(np.diff(time))
    amplitude = tone_amplitude(time[keep], np.array(table["vout"])[keep], TONE_HZ)
    nodes = {node: np.array(table[node])[keep] for node in NODES}
    return (amplitude, {node: float(values.min()) for node, values in nodes.items()},
            {node: float(values.mean()) for node, values in nodes.items()})


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("compression_post: SIGNOFF_DIR is not set")

    amplitude, minima, means = [], {node: [] for node in NODES}, {node: [] for node in NODES}
    try:
        for level in LEVELS:
            tone, lowest, mean = level_figures(os.path.join(folder, f"compression_{level}.txt"))
            amplitude.append(tone)
            for node in NODES:
                minima[node].append(lowest[node])
                means[node].append(mean[node])
        check_tone, _, check_mean = level_figures(os.path.join(folder, "compression_check.txt"))
    except (TableError, ValueError) as error:
        sys.exit(f"compression_post: {error}")

    # settling
    # A node still relaxing from idle keeps the same share of its move at every
    # level, so 2% at 0 dBm puts the 0.1 V crossing within 2 mV.
    index = LEVELS.index(CHECK_LEVEL)
    residual = {node: 1e3 * abs(check_mean[node] - means[node][index]) for node in NODES}
    allowed = {node: max(CHECK_FLOOR_MV, CHECK_SHARE * 1e3 * abs(check_mean[node] - means[node][0]))
               for node in NODES}
    settle_db = abs(20 * np.log10(check_tone / amplitude[index]))
    print(f"settle_node_mv = {max(residual.values()):.4f}")
    print(f"settle_gain_db = {settle_db:.5f}")
    unsettled = [node for node in NODES if residual[node] > allowed[node]]
    if unsettled or settle_db > CHECK_GAIN_DB:
        sys.exit(f"compression_post: at {CHECK_LEVEL} dBm, twice the settling time moves "
                 f"{', '.join(unsettled) or 'no node'} beyond {100 * CHECK_SHARE:.0f}% of its move "
                 f"and the gain by {settle_db:.3f} dB, so the sweep has not settled")

    # compression and node move
    try:
        gain = gain_db(LEVELS, amplitude)
        p1db, p1db_reached = compression_point(LEVELS, gain)
        moved, moved_node, moved_reached = node_move_level(LEVELS, means)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"gain_small_db = {gain[0]:.4f}")
    print(f"p1db_dbm = {p1db:.4f}")
    print(f"p1db_beyond_sweep = {0 if p1db_reached else 1}")
    print(f"node_moved_dbm = {moved:.4f}")
    # when no node has moved by 0.1 V, node_moved_dbm is the sweep end and the margin a lower bound
    print(f"node_held_to_end = {0 if moved_reached else 1}")
    for node in NODES:
        print(f"{node}_idle_v = {means[node][0]:.4f}")
        print(f"{node}_mean_end_v = {means[node][-1]:.4f}")

    try:
        margin = switch_margin(p1db, p1db_reached, moved, moved_reached)
        lowest, lowest_node = lowest_node_voltage(LEVELS, minima, p1db)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"node_min_v = {lowest:.4f}")
    print(f"margin_db = {margin:.4f}")
    print(f"node_min_unit = {NODES.index(lowest_node)}")
    if moved_node:
        print(f"node_moved_unit = {NODES.index(moved_node)}")


if __name__ == "__main__":
    main()
