# ==============================================================================
# coupling.py  Largest coil coupling that keeps every code stable
# ==============================================================================

import os
import sys
import tempfile
from pathlib import Path

from sahna.procedure import CODES, TOP, run_decks
from sahna.report import print_figures, simulation_files
from sahna.spice import SpiceError
from sahna.stability import (COLUMNS, PAIRS, check_changed, coupling_limit, read_sweep,
                             summarise)
from sahna.tables import TableError

STEP  = 0.01
STEPS = 10
SIGNS = {"plus": 1, "minus": -1}
SWEEP = "sp dec 40 0.1e9 10e9"
LETS  = [f"let s{row}{column}_{part} = {function}(s_{row}_{column})"
         for row in (1, 2) for column in (1, 2) for part, function in (("re", "real"), ("im", "imag"))]


def coefficient(sign, step):
    return round(SIGNS[sign] * STEP * step, 6)


def table(code, pair=None, sign=None, step=None):
    if pair is None:
        return f"cpl_c{code}.txt"
    return f"cpl_c{code}_{pair}_{sign}{step}.txt"


def sweep(name):
    return [SWEEP] + LETS + [f"wrdata {name} {' '.join(COLUMNS[1:])}", "destroy all"]


def deck(common):
    lines = ["* Sahna coupling: every code with each coil pair coupled in steps", common,
             "vin     rf_in   0      dc 0 ac 1 portnum 1 z0 50",
             "xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna"]
    for pair, (first, second) in PAIRS.items():
        lines.append(f"{pair}     l.xdut.{first}.lcoil  l.xdut.{second}.lcoil  0")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset"] + sweep(table(code))
        for pair in PAIRS:
            for step in range(1, STEPS + 1):
                for sign in SIGNS:
                    lines += [f"alter {pair} k = {coefficient(sign, step)}"]
                    lines += sweep(table(code, pair, sign, step))
            lines.append(f"alter {pair} k = 0")
    return "\n".join(lines + [".endc", ".end", ""])


def limits(folder):
    """Coupling limit of each pair and sign, with the first failing step's summary."""
    reference = {code: read_sweep(folder / table(code)) for code in CODES}
    results = {}
    for pair in PAIRS:
        for sign in SIGNS:
            summaries = {}
            for step in range(1, STEPS + 1):
                sweeps = {}
                for code in CODES:
                    path = folder / table(code, pair, sign, step)
                    sweeps[code] = read_sweep(path)
                    check_changed(reference[code], sweeps[code], path.name)
                summaries[abs(coefficient(sign, step))] = summarise(sweeps)
            limit, failing = coupling_limit(summaries)
            results[pair, sign] = (limit, summaries.get(failing), summaries)
    return results


def pair_limits(results):
    """Limit of each pair, the smaller of its two signs' limits."""
    return {pair: min(results[pair, sign][0] for sign in SIGNS) for pair in PAIRS}


def step_lines(pair, sign, summaries):
    """K and Delta figures of every step, each named by the step of its coefficient."""
    lines = []
    for magnitude in sorted(summaries):
        step = round(magnitude / STEP)
        if abs(coefficient(sign, step)) != magnitude:
            raise ValueError(f"{pair} {sign}: coefficient {magnitude} is not a whole step of {STEP}")
        lines += [(f"{pair}_{sign}{step}_k_min",     summaries[magnitude].k_min),
                  (f"{pair}_{sign}{step}_delta_max", summaries[magnitude].delta_max)]
    return lines


def figure_lines(results):
    """Limits first, then every step."""
    lines = [("bound", STEP * STEPS)]
    lines += [(f"{pair}_limit", limit) for pair, limit in pair_limits(results).items()]
    for (pair, sign), (limit, failing, _) in results.items():
        lines += [(f"{pair}_{sign}_limit",    limit),
                  (f"{pair}_{sign}_fail_k",   failing.k_min if failing else float("nan")),
                  (f"{pair}_{sign}_fail_code", failing.k_min_code if failing else float("nan")),
                  (f"{pair}_{sign}_fail_ghz", failing.k_min_hz / 1e9 if failing else float("nan"))]
    for (pair, sign), (_, _, summaries) in results.items():
        lines += step_lines(pair, sign, summaries)
    return lines


def main():
    header, netlist = simulation_files(lambda message: sys.exit(f"coupling: {message}"))
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="coupling_"))

    try:
        run_decks(folder, header, netlist, {"coupling": (TOP.read_text(), deck)})
    except (OSError, SpiceError) as error:
        sys.exit(f"coupling: {error}")
    try:
        lines = figure_lines(limits(folder))
    except (TableError, ValueError) as error:
        sys.exit(f"coupling: {error}")
    print_figures(lines)


if __name__ == "__main__":
    main()
