# ==============================================================================
# table_files.py  Writer of ngspice wrdata tables for the tests
# ==============================================================================


def write_table(path, columns):
    """A table as ngspice's wrdata writes it, columns in the order of the mapping."""
    names = list(columns)
    rows = [" " + "".join(f"{name:<18}" for name in names)]
    for values in zip(*columns.values()):
        rows.append(" " + "".join(f"{value: .10e}  " for value in values))
    path.write_text("\n".join(rows) + "\n")
