#!/usr/bin/env python3
# ==============================================================================
# full_noise_check.py  Port referral of the switch noise against the switches
# ==============================================================================
# Runs the amplifier five ways on the same netlist and compares NF at the
# sub-band centres of the restoration at the switches:
#   plain      as the band bench
#   port       the band_full_noise bench's pair at the bank's rf_in port
#   port_mid   the same pair at the mid port
#   switch     a copy of the bank with a pair in series with each on switch
#   model      a copy of the bank whose switches use a copy of the kit's
#              nfet_01v8 with rnoib = 0
# The copies are made from the simulated bank, so the check runs on the
# schematic (--schematic) and on the extraction alike.

import os
import re
import sys
import tempfile
from pathlib import Path


from sahna.fullnoise import (BANK, LEVELS, SWITCH_MODEL, FullNoiseError, band_deck, bank_switches,
                             measure_deck, port_restored_top, read_restoration, read_sweeps,
                             subcircuit, switch_restored_bank, top_with_bank)
from sahna.procedure import CODES, COMMON, ROOT, TOP
from sahna.report import environment_number, print_figures, simulation_files
from sahna.spice import SpiceError, run_deck
from sahna.subband import analyse_band, interpolate

AT_SWITCH = "bank_in_at_switch"
ON_MODEL  = "bank_in_rnoib0"
COPY      = SWITCH_MODEL + "_rnoib0"
VARIANTS  = ("port", "port_mid", "model")


def fail(message):
    sys.exit(f"full_noise_check: {message}")


def environment():
    header, netlist = simulation_files(fail)
    return header, netlist, environment_number("SIGNOFF_NF_LIMIT_DB", fail)


# ------------------------------------------------------------------------------
# Switch model without the noise reduction
# ------------------------------------------------------------------------------

def model_copy(header):
    """The kit's nfet_01v8 subcircuit under a new name, every bin with rnoib = 0."""
    includes = re.findall(r"(?im)^\.include\s+\"?([^\"\s]+models_fet\.spice)", Path(header).read_text())
    if len(includes) != 1:
        raise FullNoiseError(f"the header includes {len(includes)} models_fet.spice files, not one")
    text = Path(includes[0]).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{SWITCH_MODEL}\s.*?^\.ends\s+{SWITCH_MODEL}\b", text)
    if not match:
        raise FullNoiseError(f"{includes[0]} has no subcircuit {SWITCH_MODEL}")
    block = re.sub(rf"(?i)\b{SWITCH_MODEL}\b", COPY, match[0])
    block, count = re.subn(r"(?i)\brnoib\s*=\s*[-+0-9.e]+", "rnoib = 0", block)
    if count == 0:
        raise FullNoiseError(f"{SWITCH_MODEL} has no rnoib")
    return block + "\n"


def model_bank(text, switches):
    """Copy of the bank whose switch fingers use the model copy."""
    ports, body = subcircuit(text, BANK)
    fingers = {(finger.drain, finger.gate, finger.source, finger.parameters)
               for switch in switches for finger in switch.fingers}
    lines, moved = [f".subckt {ON_MODEL} {' '.join(ports)}"], 0
    for line in body:
        words = line.split()
        if len(words) >= 6 and (*(word.lower() for word in words[1:4]), " ".join(words[6:])) in fingers:
            words[5] = COPY
            moved += 1
        lines.append(" ".join(words))
    if moved != sum(len(switch.fingers) for switch in switches):
        raise FullNoiseError("not every switch finger was found in the bank")
    return "\n".join(lines + [f".ends {ON_MODEL}", ""])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# On the schematic bank at ff_cold (-40 C, 1.98 V), at the codes with off units,
# whose nodes sit at vdd behind 93 kohm, ngspice's dynamic and true gmin
# stepping both fail before its source stepping converges. With gminsteps set
# it takes the spice3 gmin stepping, which converged at code 7 to the same
# operating point (every off node at 1.98 V), and logs no failure.
STEPPING = ".option gminsteps=20"


def stepped(deck):
    """The deck with the stepping option after its title line."""
    title, _, rest = deck.partition("\n")
    return f"{title}\n{STEPPING}\n{rest}"


def error_lines(error):
    """Range of the NF rise from the switch noise, and each variant's error of largest magnitude, signed."""
    lines = [("nf_rise_max_db", max(error["plain"])), ("nf_rise_min_db", min(error["plain"]))]
    lines += [(f"{name}_error_max_db", max(error[name], key=abs)) for name in VARIANTS]
    return lines


def main():
    header, netlist, nf_limit = environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="full_noise_check_"))
    try:
        cells = Path(netlist).read_text()
        switches = bank_switches(cells)
        ports, _ = subcircuit(cells, BANK)
        level_ports, _ = subcircuit(cells, LEVELS)
        top = TOP.read_text()
        at_switch = switch_restored_bank(cells, switches, AT_SWITCH)
        on_model = model_copy(header) + model_bank(cells, switches)
        deck = folder / "measure.sp"
        deck.write_text(stepped(measure_deck(header, netlist, switches, ports, level_ports)))
        run_deck(deck)
        restoration = read_restoration(folder, len(switches))
    except (OSError, SpiceError, FullNoiseError) as error:
        fail(str(error))

    port = [{"rfull": ohm} for ohm in restoration.applied_ohm]
    per_switch = [{f"rsw{switch.unit}": (0.0 if code >> switch.unit & 1
                                         else float(restoration.missing_ohm[switch.unit].max()))
                   for switch in switches} for code in CODES]
    variants = {
        "plain":    (top, [{} for _ in CODES]),
        "port":     (port_restored_top(top, "rf_in"), port),
        "port_mid": (port_restored_top(top, "mid"), port),
        "switch":   (top_with_bank(top, AT_SWITCH) + at_switch, per_switch),
        "model":    (top_with_bank(top, ON_MODEL) + on_model, [{} for _ in CODES]),
    }
    sweeps = {}
    try:
        for name, (circuit, settings) in variants.items():
            common = COMMON.format(header=header, netlist=netlist, root=ROOT, circuit=circuit)
            deck = folder / f"{name}.sp"
            deck.write_text(stepped(band_deck(common, settings, f"Sahna full-noise check: {name}", table=name)))
            run_deck(deck)
            sweeps[name] = read_sweeps(folder, CODES, table=name)
        reference = analyse_band(sweeps["switch"], nf_limit)
    except (SpiceError, FullNoiseError, ValueError) as error:
        fail(str(error))

    # NF at the centres of the restoration at the switches
    lines, error = [], {name: [] for name in variants}
    for band in reference.subbands:
        if not band.has_centre:
            fail(f"code {band.code} has no sub-band centre")
        hertz = band.centre_ghz * 1e9
        nf = {name: interpolate(sweep[band.code]["frequency"], sweep[band.code]["nf_db"], hertz)
              for name, sweep in sweeps.items()}
        prefix = f"code{band.code}"
        lines.append((f"{prefix}_centre_ghz", band.centre_ghz))
        lines += [(f"{prefix}_nf_{name}_db", value) for name, value in nf.items()]
        added = 10 ** (nf["switch"] / 10) - 10 ** (nf["plain"] / 10)
        for name in VARIANTS:
            error[name].append(nf[name] - nf["switch"])
            if added > 0:
                lines.append((f"{prefix}_added_{name}_ratio",
                              (10 ** (nf[name] / 10) - 10 ** (nf["plain"] / 10)) / added))
        error["plain"].append(nf["switch"] - nf["plain"])
    lines += error_lines(error)
    lines += [(f"{name}_nf_max_db", analyse_band(sweep, nf_limit).nf_max_db) for name, sweep in sweeps.items()]
    print_figures(lines)


if __name__ == "__main__":
    main()
