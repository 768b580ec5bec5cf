#!/usr/bin/env python3
# ==============================================================================
# band_post.py  Sub-band figures from the band bench tables
# ==============================================================================

from sahna.subband import COLUMNS, analyse_band, figure_lines, interpolate
from sahna.report import environment_number, fail as report_failure, print_figures, run_folder
from sahna.tables import TableError, read_table

CODES = range(8)
S11_PROBES = (("code0_s11_1p65_db", 1.65e9), ("code0_s11_1p70_db", 1.70e9))


def fail(message):
    report_failure("band_post", message)


def main():
    # environment
    folder = run_folder(fail)
    nf_limit = environment_number("SIGNOFF_NF_LIMIT_DB", fail)

    # tables and analysis
    try:
        sweeps = [read_table(folder / f"band_c{code}.txt", COLUMNS) for code in CODES]
        report = analyse_band(sweeps, nf_limit)
        probes = [(name, interpolate(sweeps[0]["frequency"], sweeps[0]["s11_db"], hertz))
                  for name, hertz in S11_PROBES]
    except (TableError, ValueError) as error:
        fail(str(error))

    # results
    lines = figure_lines(report)
    lines += probes
    print_figures(lines)


if __name__ == "__main__":
    main()
