#!/usr/bin/env python3
# ==============================================================================
# stability_post.py  Least K and largest |Delta| over all codes
# ==============================================================================

import os
from pathlib import Path

from sahna.stability import COLUMNS, from_table, summarise
from sahna.report import fail as report_failure, print_figures
from sahna.tables import TableError, read_table

CODES = range(8)


def fail(message):
    report_failure("stability_post", message)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        fail("SIGNOFF_DIR is not set")

    # tables and summary
    try:
        sweeps = {code: from_table(read_table(Path(directory) / f"stab_c{code}.txt", COLUMNS))
                  for code in CODES}
        summary = summarise(sweeps)
    except (TableError, ValueError) as error:
        fail(str(error))

    # results
    lines = [
        ("k_min",          summary.k_min),
        ("delta_max",      summary.delta_max),
        ("k_min_code",     summary.k_min_code),
        ("k_min_ghz",      summary.k_min_hz / 1e9),
        ("delta_max_code", summary.delta_max_code),
        ("delta_max_ghz",  summary.delta_max_hz / 1e9),
    ]
    print_figures(lines)


if __name__ == "__main__":
    main()
