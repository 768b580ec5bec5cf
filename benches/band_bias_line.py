#!/usr/bin/env python3
# ==============================================================================
# band_bias_line.py  Band figures with the bank's bias resistors as lines
# ==============================================================================
# The kit's res_high_po puts its poly-to-substrate capacitance at its two ends
# and counts the body's area only, about 3.5 fF for 100 um at 0.35 um. The
# body also has 55.27 aF/um of fringe on each edge (defaultperimeter of *poly
# in Magic's sky130A.tech), so a 100 um feed carries about 14.6 fF spread
# along 100 kohm, and at 2.2 GHz (wRC of 20) it loads its switch node with
# about 32 kohm instead of 100 kohm. Neither the schematic nor the extraction
# holds that, since the drawn resistor is one device.
#
# The bench runs the band sweep twice on the same netlist: once as simulated,
# and once with every res_high_po of the bank replaced by a line of SECTIONS
# sections. The line keeps the kit's head and body resistance, with its
# temperature coefficients and the corner's sheet resistance, and carries the
# kit's area capacitance plus the fringe, both scaled by the corner's
# sw_fox_poly_cap. Sixteen sections give the real part of the input
# admittance within 2% of the distributed line at 2.2 GHz.

import os
import re
import sys
import tempfile
from pathlib import Path

from sahna.fullnoise import BANK, FullNoiseError, band_deck, read_sweeps, subcircuit
from sahna.procedure import CODES, COMMON, ROOT, TOP
from sahna.report import environment_number, print_figures, simulation_files
from sahna.spice import SpiceError, run_deck
from sahna.subband import analyse_band, figure_lines

SECTIONS = 16
FRINGE   = 55.27e-18    # F per um of edge
RESISTOR = re.compile(r"(?i)^(x\S+\s+\S+\s+\S+\s+\S+)\s+sky130_fd_pr__res_high_po(?:_0p35)?\s+(.*)$")


def fail(message):
    sys.exit(f"band_bias_line: {message}")


# ------------------------------------------------------------------------------
# Line model
# ------------------------------------------------------------------------------
def line_subcircuit(sections=SECTIONS, fringe=FRINGE):
    """res_high_po of 0.35 um as a ladder, with the kit's expressions for R and C."""
    lines = [f".subckt bias_line r0 r1 b l=1",
             ".param weff = {0.35-0.001+sw_polycd*2e6-0.0672*0.34+2*sw_polycd}",
             f".param cend = {{sw_fox_poly_cap*(1.06e-4*weff*(l+2.08)*1e-12 + 2*{fringe}*l)/{sections}}}",
             ".model rhead_model r rsh={345.8312*sw_poly_head_res}",
             ".model rbody_model r rsh={sw_sky130_fd_pr__res_high_po_rs}",
             "+ tc1={tc1sky130_fd_pr__res_generic_pobody} tc2={tc2sky130_fd_pr__res_generic_pobody} tnom=30",
             "rhead r0 n0 rhead_model w={weff+0.1558} l=1",
             "c0 r0 b {cend/2}"]
    for index in range(sections):
        end = "r1" if index == sections - 1 else f"n{index + 1}"
        share = "cend/2" if index == sections - 1 else "cend"
        lines += [f"r{index + 1} n{index} {end} rbody_model w={{weff}} l={{(l+0.247)/{sections}}}",
                  f"c{index + 1} {end} b {{{share}}}"]
    return "\n".join(lines + [".ends bias_line", ""])


def with_lines(text):
    """The netlist with every res_high_po of the bank turned into a line."""
    subcircuit(text, BANK)
    out, inside, count = [], False, 0
    for line in text.splitlines():
        if re.match(rf"(?i)\.subckt\s+{BANK}\s", line + " "):
            inside = True
        elif re.match(r"(?i)\.ends\b", line):
            inside = False
        match = RESISTOR.match(line) if inside else None
        if match:
            length = re.search(r"(?i)\bl\s*=\s*(\S+)", match[2])
            width = re.search(r"(?i)\bw\s*=\s*(\S+)", match[2])
            if not length or (width and abs(float(width[1]) - 0.35) > 1e-9):
                raise FullNoiseError(f"bank resistor of another width or no length: '{line.strip()}'")
            line = f"{match[1]} bias_line l={length[1]}"
            count += 1
        out.append(line)
    if count == 0:
        raise FullNoiseError(f"no res_high_po in {BANK}")
    return "\n".join(out) + "\n" + line_subcircuit(), count


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def main():
    header, netlist = simulation_files(fail)
    nf_limit = environment_number("SIGNOFF_NF_LIMIT_DB", fail)
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="band_bias_line_"))

    try:
        lined, count = with_lines(Path(netlist).read_text())
        top = TOP.read_text()
    except (OSError, FullNoiseError, ValueError) as error:
        fail(str(error))
    lined_netlist = folder / "cells_line.spice"
    lined_netlist.write_text(lined)

    # as simulated, then with the lines
    reports = {}
    for table, cells in (("lumped", netlist), ("line", lined_netlist)):
        common = COMMON.format(header=header, netlist=cells, root=ROOT, circuit=top)
        try:
            deck = folder / f"{table}.sp"
            deck.write_text(band_deck(common, [{}] * len(CODES), f"Sahna bias lines: band sweep, {table}",
                                      table=table))
            run_deck(deck)
            reports[table] = analyse_band(read_sweeps(folder, CODES, table=table), nf_limit)
        except (SpiceError, FullNoiseError, ValueError) as error:
            fail(f"{table}: {error}")

    lines = figure_lines(reports["line"]) + [("bias_lines", count)]
    for lumped, line in zip(reports["lumped"].subbands, reports["line"].subbands):
        lines += [(f"code{line.code}_nf_centre_lumped_db", lumped.nf_centre_db),
                  (f"code{line.code}_nf_centre_change_db", line.nf_centre_db - lumped.nf_centre_db)]
    lines += [("nf_max_lumped_db", reports["lumped"].figures()["nf_max_db"])]
    print_figures(lines)


if __name__ == "__main__":
    main()
