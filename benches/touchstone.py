# ==============================================================================
# touchstone.py  Touchstone files of the amplifier, every code
# ==============================================================================

import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from sahna.fitter import RESIDUAL_DB, FitError, NoiseParameters, fit
from sahna.procedure import (BLOCK_C, CODES, COMMON, FEED_L, NF, ROOT, TOP, core_currents,
                             feed_removal, read_two_port, select_code, two_port_columns,
                             two_port_lets)
from sahna.report import print_figures
from sahna.spice import SpiceError, run_deck
from sahna.tables import TableError, read_table
from sahna.twoport import TwoPortError, abcd_to_s, s_to_abcd

from sahna.touchstone import REFERENCES, Sweep, TouchstoneError, check, write

PROJECT   = Path(__file__).resolve().parents[1]
OUTPUT    = PROJECT / "build" / "touchstone"
TYPICAL   = "tt"
REPORT_AT = 2.2e9

# 10 MHz steps
POINTS, START, STOP = 221, 1.2e9, 3.4e9

# source resistance, series inductance and series capacitance of each
# source-pull point (reactance from -77 to +55 ohm at 2.2 GHz); 1 uF is the
# blocking capacitor alone
SOURCES = [(r, l, c) for r in (25.0, 50.0, 100.0)
           for l, c in ((1e-9, BLOCK_C), (4e-9, BLOCK_C), (1e-9, 2e-12), (1e-9, 0.8e-12))]

# a source left out of the fit, where the written parameters must predict NF
HELD_OUT = (35.0, 2.5e-9, 1.5e-12)

def fail(message):
    sys.exit(f"touchstone: {message}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def source(resistance, inductance, capacitance):
    return [f"alterparam rsource = {resistance}", f"alterparam lsource = {inductance}",
            f"alterparam csource = {capacitance}"]


def pull_names(code):
    names = [f"pull_c{code}_s{index}.txt" for index in range(len(SOURCES))]
    return list(zip(names + [f"pull_c{code}_held.txt"], SOURCES + [HELD_OUT]))


def touchstone_deck(common):
    """S-parameters and a source-pull at rf_in of every code, in one session."""
    sweep = f"lin {POINTS} {START} {STOP}"
    lines = ["* Sahna touchstone: S-parameters and source-pull at rf_in, every code", common,
             f".param rsource = {REFERENCES[0]} lsource = {FEED_L} csource = {BLOCK_C}",
             "vin     feed    0      dc 0 ac 1 portnum 1 z0 {rsource}",
             "lsource feed    fblock {lsource}",
             "csource fblock  rf_in  {csource}",
             "xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        # port 1 behind the feed, taken off afterwards
        lines += source(REFERENCES[0], FEED_L, BLOCK_C) + select_code(code) + [f"sp {sweep}"]
        lines += two_port_lets("s", (1, 2))
        lines += [f"wrdata sp_c{code}.txt {' '.join(two_port_columns('s'))}", "destroy all"]

        for name, (resistance, inductance, capacitance) in pull_names(code):
            lines += source(resistance, inductance, capacitance) + [
                      "reset", f"noise v(rf_out) vin {sweep}", "setplot noise1",
                      NF.format(r=resistance), f"wrdata {name} nf_db", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def grid(path, frequency):
    if frequency.size != POINTS or not np.allclose(frequency, np.linspace(START, STOP, POINTS),
                                                   rtol=1e-9, atol=0.0):
        raise ValueError(f"{path.name} is not on the grid of {POINTS} points "
                         f"from {START:.4g} to {STOP:.4g} Hz")
    return frequency


def amplifier_s(folder, code):
    """S of the amplifier from rf_in, with the series feed of port 1 taken off."""
    path = folder / f"sp_c{code}.txt"
    frequency, measured = read_two_port(path, "s")
    grid(path, frequency)
    return frequency, abcd_to_s(feed_removal(frequency) @ s_to_abcd(measured, *REFERENCES), *REFERENCES)


def impedance(frequency, resistance, inductance, capacitance):
    omega = 2.0 * math.pi * frequency
    return resistance + 1j * (omega * inductance - 1.0 / (omega * capacitance))


def noise(folder, code, frequency):
    """Fitted Fmin (dB), Rn and Y_opt at every grid point, and the worst NF
    error at the held-out source."""
    tables = []
    for name, _ in pull_names(code):
        path = folder / name
        table = read_table(path, ["frequency", "nf_db"])
        if not np.allclose(grid(path, np.array(table["frequency"])), frequency, rtol=1e-12, atol=0.0):
            raise ValueError(f"{path.name} is off the grid of the S-parameters")
        tables.append(np.array(table["nf_db"]))
    held = tables.pop()

    fitted, error_db = [], 0.0
    for point, f in enumerate(frequency):
        z_source = [impedance(f, *element) for element in SOURCES]
        try:
            parameters = fit(z_source, [table[point] for table in tables])
        except FitError as error:
            raise FitError(f"{f / 1e9:.3f} GHz: {error}") from None
        fitted.append(parameters)
        error_db = max(error_db, abs(parameters.nf_db(impedance(f, *HELD_OUT)) - held[point]))
    if not error_db <= RESIDUAL_DB:
        raise FitError(f"NF at the held-out source is off by {error_db:.4f} dB")
    return (np.array([parameters.fmin_db for parameters in fitted]),
            np.array([parameters.rn_ohm for parameters in fitted]),
            np.array([parameters.y_opt for parameters in fitted]), error_db)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        fail(f"{', '.join(missing)} not set, so the bench must run under signoff")
    return values


def main():
    settings = environment()
    # Circuits are read through the sahna package and files are written beside
    # this bench, so a package imported from another copy is refused.
    if ROOT != PROJECT:
        fail(f"sahna is imported from {ROOT}, not from {PROJECT}")
    corner = settings["SIGNOFF_CORNER"]
    output = OUTPUT if corner == TYPICAL else OUTPUT / corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="touchstone_"))

    # no files of an older run left beside a failed one
    for old in output.glob("sahna_code*.s2p"):
        old.unlink()

    # simulation
    try:
        top = TOP.read_text()
    except OSError as error:
        fail(f"{TOP.name}: {error}")
    common = COMMON.format(header=settings["SIGNOFF_HEADER"], netlist=settings["SIGNOFF_NETLIST"],
                           root=ROOT, circuit=top)
    deck = folder / "touchstone.sp"
    deck.write_text(touchstone_deck(common))
    try:
        log = run_deck(deck)
        currents = core_currents(log)
    except (SpiceError, ValueError) as error:
        fail(str(error))

    # files, each read back
    conditions = f"corner {corner} ({settings['SIGNOFF_TEMP']} C, {settings['SIGNOFF_VDD']} V)"
    notes = [f"Port 1 rf_in on {REFERENCES[0]:g} ohm, port 2 rf_out on {REFERENCES[1]:g} ohm",
             "The 300 fF mixer load on rf_out is part of the network",
             "Noise parameters fitted from a source-pull at rf_in, source at 290 K",
             "Simulated by ngspice with HSPICE compatibility (set ngbehavior=hsa), which the kit needs"]
    lines, misfit, held_error, written = [], 0.0, 0.0, 0
    for code in CODES:
        try:
            frequency, s = amplifier_s(folder, code)
            fmin_db, rn, y_opt, error_db = noise(folder, code, frequency)
            sweep = Sweep(frequency=frequency, s=s, fmin_db=fmin_db, rn=rn, y_opt=y_opt)
            path = write(sweep, output / f"sahna_code{code}.s2p",
                         [f"Sahna LNA code {code}, {conditions}"] + notes)
            found, misfits = check(sweep, path)
            index = found.at(REPORT_AT)
        except (TableError, FitError, TwoPortError, TouchstoneError, ValueError, OSError) as error:
            fail(f"code {code}: {error}")
        written += 1
        misfit = max(misfit, *misfits.values())
        held_error = max(held_error, error_db)

        s21, s11 = found.s[index, 1, 0], found.s[index, 0, 0]
        parameters = NoiseParameters(found.fmin_db[index], found.rn[index], found.y_opt[index])
        lines += [(f"code{code}_s21_db", 20.0 * math.log10(abs(s21))),
                  (f"code{code}_s11_db", 20.0 * math.log10(abs(s11))),
                  (f"code{code}_nf_min_db", parameters.fmin_db),
                  (f"code{code}_nf_50_db", parameters.nf_db(REFERENCES[0])),
                  (f"code{code}_rn_ohm", found.rn[index]),
                  (f"code{code}_core_ma", currents[code])]

    print_figures([("files", written), ("points", POINTS), ("round_trip_max", misfit),
                   ("held_out_error_max_db", held_error)] + lines)


if __name__ == "__main__":
    main()
