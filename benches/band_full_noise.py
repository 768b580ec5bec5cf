#!/usr/bin/env python3
# ==============================================================================
# band_full_noise.py  Band figures with the input switches' full thermal noise
# ==============================================================================
# The kit's nfet_01v8 under ngspice makes 0.34 to 0.85 of the thermal noise of
# its own on resistance. The missing power of the on switches is put back in
# series with the bank at its rf_in port, as a noisy resistor in series with an
# equal noiseless negative one, which adds noise and no impedance. The switch
# nets are inside the extracted bank, hence the referral to its port.
#
# Referral. The units are capacitive branches in parallel between rf_in and
# mid. A noise voltage e_i in series with branch i drives e_i Y_i into the
# shorted terminals, which the bank's series admittance Y_bank turns into
# e_i Y_i / Y_bank in series with the bank. The noise resistance at the port
# is therefore the sum over on units of (1 - share_i) R_i |Y_i / Y_bank|^2.
#
# Assumptions
#   - Y_bank is -Y12 of the bank between two ports, and Y_i is its rise when
#     bit i goes low with the other bits held, both at this corner.
#   - The shunt loads inside a unit are small beside its series capacitance,
#     so the switch drives equal and opposite noise currents out of the two
#     ports. The pair drives the bank's shunt at its own port as well, and at
#     rf_in that excess returns through the low source impedance.
#   - The switches' noise sources are uncorrelated.
#   - share_i and R_i = Re(Z) come from each switch alone, rebuilt from its
#     fingers in the simulated netlist, gate on vgh and both nets at 0 V.
#     Both are flat over the band, so the gate's inverter is left out.
#   - The referred resistance is taken at its largest over 1.7 to 2.7 GHz;
#     it moves by a few percent over that band.
# benches/full_noise_check.py compares this with a pair at each switch.

import os
import sys
import tempfile
from pathlib import Path

from sahna.fullnoise import (BANK, LEVELS, FLOOR_OHM, FullNoiseError, band_deck, bank_switches, measure_deck,
                             port_restored_top, read_restoration, read_sweeps, subcircuit)
from sahna.procedure import CODES, COMMON, ROOT, TOP
from sahna.report import environment_number, print_figures, simulation_files
from sahna.spice import SpiceError, run_deck
from sahna.subband import analyse_band, figure_lines


def fail(message):
    sys.exit(f"band_full_noise: {message}")


def environment():
    header, netlist = simulation_files(fail)
    return header, netlist, environment_number("SIGNOFF_NF_LIMIT_DB", fail)


def amplifier_deck(header, netlist, top, applied_ohm):
    """Band deck of the amplifier with each code's resistance in the pair at the bank's port."""
    settings = [{"rfull": ohm} for ohm in applied_ohm]
    common = COMMON.format(header=header, netlist=netlist, root=ROOT, circuit=port_restored_top(top))
    return band_deck(common, settings, "Sahna full noise: band sweep with the switch noise restored")


def main():
    header, netlist, nf_limit = environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="band_full_noise_"))

    # switches and top level
    try:
        cells = Path(netlist).read_text()
        switches = bank_switches(cells)
        ports, _ = subcircuit(cells, BANK)
        level_ports, _ = subcircuit(cells, LEVELS)
        top = TOP.read_text()
    except (OSError, FullNoiseError, ValueError) as error:
        fail(str(error))
    if 2 ** len(switches) != len(CODES):
        fail(f"{len(switches)} switches do not make {len(CODES)} codes")

    # switch shares and bank admittance
    try:
        deck = folder / "measure.sp"
        deck.write_text(measure_deck(header, netlist, switches, ports, level_ports))
        run_deck(deck)
        restoration = read_restoration(folder, len(switches))
    except (SpiceError, FullNoiseError) as error:
        fail(str(error))

    # amplifier with the noise restored
    try:
        deck = folder / "amplifier.sp"
        deck.write_text(amplifier_deck(header, netlist, top, restoration.applied_ohm))
        run_deck(deck)
        report = analyse_band(read_sweeps(folder, CODES), nf_limit)
    except (SpiceError, FullNoiseError, ValueError) as error:
        fail(str(error))

    lines = figure_lines(report)
    lines += [(f"code{code}_restored_ohm", max(FLOOR_OHM, ohm)) for code, ohm in enumerate(restoration.applied_ohm)]
    for switch, share, ohm in zip(switches, restoration.share, restoration.resistance_ohm):
        lines += [(f"unit{switch.unit}_width_um", switch.width_um),
                  (f"unit{switch.unit}_ron_ohm", ohm),
                  (f"unit{switch.unit}_share", share)]
    print_figures(lines)


if __name__ == "__main__":
    main()
