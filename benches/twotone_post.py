# ==============================================================================
# twotone_post.py  IIP3 of the two-tone bench
# ==============================================================================

import os
import sys

import numpy as np

from sahna.tables import TableError, read_table
from sahna.twotone import measure

LOW_HZ = 2.18e9
HIGH_HZ = 2.22e9
WINDOW_S = 50e-9
PIN_DBM = -30.0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("twotone_post: SIGNOFF_DIR is not set")
    try:
        table = read_table(os.path.join(folder, "twotone.txt"), ["time", "vout"])
    except TableError as error:
        sys.exit(f"twotone_post: {error}")

    time = np.array(table["time"])
    signal = np.array(table["vout"])
    keep = time < time[0] + WINDOW_S - 0.5 * np.median(np.diff(time))
    try:
        iip3, tones, products = measure(time[keep], signal[keep], LOW_HZ, HIGH_HZ, PIN_DBM)
    except ValueError as error:
        sys.exit(f"twotone_post: {error}")

    print(f"iip3_dbm = {iip3:.4f}")
    print(f"tone_mv = {1e3 * tones[0]:.5g}")
    print(f"im3_uv = {1e6 * min(products):.5g}")


if __name__ == "__main__":
    main()
