# ==============================================================================
# tables.py  Reader for ngspice wrdata tables
# ==============================================================================

import math
from pathlib import Path


class TableError(ValueError):
    """A simulation table that is missing, empty or garbled."""


def read_table(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats. Every value must be finite,
    every row complete, and every name in columns present.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: repeated column names {names}")
    data = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise TableError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        for name, word in zip(names, row):
            try:
                value = float(word)
            except ValueError:
                raise TableError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: {name} is {word}")
            data[name].append(value)

    missing = [name for name in (columns or []) if name.lower() not in data]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    return data
