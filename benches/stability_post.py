#!/usr/bin/env python3
# ==============================================================================
# stability_post.py  Least K and largest |Delta|, uncoupled and coupled
# ==============================================================================

from sahna.stability import CASES, check_changed, read_sweep, summarise, summarise_cases
from sahna.report import fail as report_failure, print_figures, run_folder
from sahna.tables import TableError

CODES = range(8)


def fail(message):
    report_failure("stability_post", message)


def main():
    folder = run_folder(fail)

    # uncoupled
    try:
        sweeps = {code: read_sweep(folder / f"stab_c{code}.txt") for code in CODES}
        summary = summarise(sweeps)
    except (TableError, ValueError) as error:
        fail(str(error))

    # one coil pair coupled at a time
    cases = {}
    try:
        for case in CASES:
            coupled = {}
            for code in CODES:
                path = folder / case.table(code)
                coupled[code] = read_sweep(path)
                check_changed(sweeps[code], coupled[code], path.name)
            try:
                cases[case.number] = summarise(coupled)
            except ValueError as error:
                raise ValueError(f"case {case.number}: {error}") from None
        worst = summarise_cases(cases)
    except (TableError, ValueError) as error:
        fail(str(error))

    # results
    lines = [
        ("k_min",              summary.k_min),
        ("delta_max",          summary.delta_max),
        ("k_min_code",         summary.k_min_code),
        ("k_min_ghz",          summary.k_min_hz / 1e9),
        ("delta_max_code",     summary.delta_max_code),
        ("delta_max_ghz",      summary.delta_max_hz / 1e9),
        ("k_coupled_min",      worst.k_min),
        ("delta_coupled_max",  worst.delta_max),
        ("k_coupled_case",     worst.k_min_case),
        ("k_coupled_code",     worst.k_min_code),
        ("k_coupled_ghz",      worst.k_min_hz / 1e9),
        ("delta_coupled_case", worst.delta_max_case),
        ("delta_coupled_code", worst.delta_max_code),
        ("delta_coupled_ghz",  worst.delta_max_hz / 1e9),
    ]
    for case in CASES:
        result = cases[case.number]
        lines += [(f"case{case.number}_coefficient", case.coefficient),
                  (f"case{case.number}_k_min",       result.k_min),
                  (f"case{case.number}_k_code",      result.k_min_code),
                  (f"case{case.number}_k_ghz",       result.k_min_hz / 1e9),
                  (f"case{case.number}_delta_max",   result.delta_max)]
    print_figures(lines)


if __name__ == "__main__":
    main()
