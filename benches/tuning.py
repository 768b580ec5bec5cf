# ==============================================================================
# tuning.py  Bank capacitance against the C_m equation, every code
# ==============================================================================

import os
import sys
import tempfile
from pathlib import Path

from sahna.fitter import FitError
from sahna.procedure import (CODES, CURRENT_MATCH, TOP, amplifier_deck, analyse, coil_quality,
                             coil_value, core_currents, pull_circuit, pull_deck, run_decks)
from sahna.report import simulation_files
from sahna.spice import SpiceError
from sahna.tables import TableError


def main():
    header, netlist = simulation_files(lambda message: sys.exit(f"tuning: {message}"))
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="tuning_"))
    try:
        top = TOP.read_text()
        l_c, l_g = coil_value(top, "xlc"), coil_value(top, "xlg")
        q_c, q_g = coil_quality(top, "xlc"), coil_quality(top, "xlg")
        pull = pull_circuit(top)
    except (OSError, ValueError) as error:
        sys.exit(f"tuning: {TOP.name}: {error}")

    try:
        logs = run_decks(folder, header, netlist, {"amp": (top, amplifier_deck), "pull": (pull, pull_deck)})
    except SpiceError as error:
        sys.exit(f"tuning: {error}")

    try:
        amplifier_ma, pull_ma = core_currents(logs["amp"]), core_currents(logs["pull"])
    except ValueError as error:
        sys.exit(f"tuning: {error}")
    results = {}
    for code in CODES:
        try:
            results[code] = analyse(folder, code, l_c, l_g, q_c, q_g)
        except (TableError, FitError, ValueError) as error:
            sys.exit(f"tuning: code {code}: {error}")

    worst = max(abs(result["error_pct"]) for result in results.values())
    print(f"cm_error_max_pct = {worst:.4f}")
    for code, result in results.items():
        for name, value in result.items():
            print(f"code{code}_{name} = {value:.6g}")
        print(f"code{code}_core_ma_amp = {amplifier_ma[code]:.6g}")
        print(f"code{code}_core_ma_pull = {pull_ma[code]:.6g}")

    spread = max(abs(amplifier_ma[code] - pull_ma[code]) / amplifier_ma[code] for code in CODES)
    if spread > CURRENT_MATCH:
        sys.exit(f"tuning: core currents of the two decks differ by {100 * spread:.3f}%, "
                 "so they do not simulate one sample")


if __name__ == "__main__":
    main()
