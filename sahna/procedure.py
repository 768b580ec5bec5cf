# ==============================================================================
# procedure.py  Input-match tuning procedure, decks and analysis
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from sahna import coil
from sahna.fitter import fit
from sahna.spice import run_deck
from sahna.tables import read_table
from sahna.twoport import BOLTZMANN, T0
from sahna.tuning import (bank_two_port, cm_equation, cm_error_pct, error_split_pct,
                          full_match_frequency, full_network_capacitance,
                          reactance_match_frequency, refine_minimum, shunt_section)

ROOT          = Path(__file__).resolve().parents[1]
TOP           = ROOT / "circuits" / "sahna_lna.sp"
CODES         = range(8)
REFERENCE_A   = 100e-6
CURRENT_MATCH = 1e-3

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------
# amplifier: 2 MHz steps, so the parabola spans 4 MHz around the lowest point
AMPLIFIER_POINTS, AMPLIFIER_START, AMPLIFIER_STOP = 1101, 1.2e9, 3.4e9
# source-pull grid: noise parameters are fitted at each point, then interpolated
PULL_POINTS, PULL_START, PULL_STOP = 221, 1.2e9, 3.4e9

# source resistance and series inductance of each source-pull point
# (reactance from 15 to 200 ohm at 2.2 GHz)
SOURCES = [(r, l) for r in (10.0, 20.0, 40.0, 80.0) for l in (1.1e-9, 4.0e-9, 7.5e-9, 11e-9)]

# feed of the two-port runs, and the blocking capacitor in series with every source
FEED_R, FEED_L, BLOCK_C = 50.0, 1e-9, 1e-6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def coil_value(text, name):
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+coil\s+l=(\S+)", text)
    if not match:
        raise ValueError(f"no coil {name} in the netlist")
    return spice_number(match[1])


def coil_quality(text, name):
    match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+coil\s+l=\S+\s+q=(\S+)", text)
    if not match:
        raise ValueError(f"no coil {name} with its q in the netlist")
    return spice_number(match[1])


def pull_circuit(text):
    """The amplifier with the gate coil cut from the gate, blocks in the same order."""
    text = re.sub(r"(?im)^\.subckt\s+sahna_lna\s+rf_in\s+rf_out",
                  ".subckt sahna_pull gate rf_in mid rf_out", text)
    text, cuts = re.subn(r"(?im)^(xlg\s+mid\s+)gate\b", r"\1lg_open", text)
    text = re.sub(r"(?im)^\.ends\s+sahna_lna", ".ends sahna_pull", text)
    if cuts != 1 or ".subckt sahna_pull" not in text:
        raise ValueError("the netlist does not have the expected gate coil and ports")
    return text


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
COMMON = """.include "{header}"
.include "{netlist}"
.include "{root}/circuits/coil.sp"
.include "{root}/circuits/route.sp"
{circuit}
.param code = 0
vb0     b0      0      {{vdd*(code - 2*floor(code/2))}}
vb1     b1      0      {{vdd*(floor(code/2) - 2*floor(code/4))}}
vb2     b2      0      {{vdd*floor(code/4)}}
vdd     vdd     0      {{vdd}}
iref    vdd     iref   dc 100u
vout    rf_out  0      dc 0 ac 0 portnum 2 z0 200
cmixer  rf_out  0      300f
"""

NF = "let nf_db = 10*log10(1 + inoise_spectrum^2/(4*{k}*{t}*{{r}}))".format(k=BOLTZMANN, t=T0)


def select_code(code):
    """Control lines that set a code and print the core current at its operating point."""
    return [f"alterparam code = {code}", "reset", "op",
            f"let core_ma_{code} = (-i(vdd) - {REFERENCE_A})*1e3", f"print core_ma_{code}"]


def amplifier_deck(common):
    lines = ["* Sahna tuning: lowest-NF frequency of every code", common,
             "vin     rf_in   0      dc 0 ac 1 portnum 1 z0 50",
             "xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        lines += select_code(code) + [
                  f"noise v(rf_out) vin lin {AMPLIFIER_POINTS} {AMPLIFIER_START} {AMPLIFIER_STOP}",
                  "setplot noise1", NF.format(r=50), f"wrdata amp_c{code}.txt nf_db", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def pull_deck(common, title="Sahna tuning: source-pull of the core at its gate"):
    lines = [f"* {title}", common,
             f".param rsource = {FEED_R} lsource = {FEED_L}",
             "vgate   gsource 0      dc 0 ac 1 portnum 1 z0 {rsource}",
             "lsource gsource gblock {lsource}",
             f"cblock  gblock  gate   {BLOCK_C}",
             "vbin    bankin  0      dc 0 ac 0 portnum 3 z0 50",
             "vbmid   bankmid 0      dc 0 ac 0 portnum 4 z0 50",
             "xdut    gate bankin bankmid rf_out vdd 0 iref b0 b1 b2 sahna_pull",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        # core from the gate to rf_out (ports 1 and 2), bank (ports 3 and 4)
        lines += [f"alterparam rsource = {FEED_R}", f"alterparam lsource = {FEED_L}"]
        lines += select_code(code) + [f"sp lin {PULL_POINTS} {PULL_START} {PULL_STOP}"]
        for name, ports in (("bank", (3, 4)), ("core", (1, 2))):
            lines += two_port_lets("y", ports) + [f"wrdata {name}_c{code}.txt {' '.join(two_port_columns('y'))}"]
        lines.append("destroy all")
        for index, (resistance, inductance) in enumerate(SOURCES):
            lines += [f"alterparam rsource = {resistance}", f"alterparam lsource = {inductance}", "reset",
                      f"noise v(rf_out) vgate lin {PULL_POINTS} {PULL_START} {PULL_STOP}",
                      "setplot noise1", NF.format(r=resistance),
                      f"wrdata pull_c{code}_s{index}.txt nf_db", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def run_decks(folder, header, netlist, decks):
    """Write and run each (circuit, deck maker) of decks in folder; the logs by name."""
    logs = {}
    for name, (circuit, make) in decks.items():
        common = COMMON.format(header=header, netlist=netlist, root=ROOT, circuit=circuit)
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(make(common))
        logs[name] = run_deck(deck)
    return logs


def feed_removal(frequency):
    """ABCD matrices that take the feed's series coil and blocking capacitor off port 1."""
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    removal = np.zeros(omega.shape + (2, 2), dtype=complex)
    removal[..., 0, 0] = removal[..., 1, 1] = 1.0
    removal[..., 0, 1] = -(1j * omega * FEED_L + 1.0 / (1j * omega * BLOCK_C))
    return removal


def core_currents(log):
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^core_ma_(\d) = (\S+)", log)}
    if sorted(found) != list(CODES):
        raise ValueError("a core current is missing from the log")
    return found


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def two_port_lets(parameter, ports):
    """Control lines that split the matrix of two of a deck's ports into table columns."""
    lines = []
    for row in (1, 2):
        for column in (1, 2):
            vector = f"{parameter}_{ports[row - 1]}_{ports[column - 1]}"
            lines += [f"let {parameter}{row}{column}_re = real({vector})",
                      f"let {parameter}{row}{column}_im = imag({vector})"]
    return lines


def two_port_columns(parameter):
    """Table columns of a 2 x 2 matrix, real and imaginary parts."""
    return [f"{parameter}{row}{column}_{part}" for row in (1, 2) for column in (1, 2)
            for part in ("re", "im")]


def read_two_port(path, parameter):
    """Frequency and the 2 x 2 matrices of a table written with two_port_columns."""
    table = read_table(path, ["frequency"] + two_port_columns(parameter))
    frequency = np.array(table["frequency"])
    matrix = np.empty((frequency.size, 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            name = f"{parameter}{row}{column}"
            matrix[:, row - 1, column - 1] = np.array(table[f"{name}_re"]) + 1j * np.array(table[f"{name}_im"])
    return frequency, matrix


def _same_grid(name, frequency, reference):
    if len(frequency) != len(reference) or not np.allclose(frequency, reference, rtol=1e-9, atol=0.0):
        raise ValueError(f"{name} is not on the source-pull frequency grid")


def fitted_noise(folder, code):
    """Pull frequencies and the noise parameters fitted at each of them."""
    folder = Path(folder)
    tables = [read_table(folder / f"pull_c{code}_s{index}.txt", ["frequency", "nf_db"])
              for index in range(len(SOURCES))]
    frequency = np.array(tables[0]["frequency"])
    for index, table in enumerate(tables):
        _same_grid(f"pull_c{code}_s{index}.txt", table["frequency"], frequency)

    fitted = []
    for point, f in enumerate(frequency):
        w = 2 * math.pi * f
        z_source = [complex(r, w * l - 1 / (w * BLOCK_C)) for r, l in SOURCES]
        fitted.append(fit(z_source, [table["nf_db"][point] for table in tables]))
    return frequency, fitted


def noise_parameters(folder, code):
    """Fitted (R_opt, X_opt) at every pull frequency."""
    frequency, fitted = fitted_noise(folder, code)
    return (frequency, np.array([parameters.r_opt for parameters in fitted]),
            np.array([parameters.x_opt for parameters in fitted]))


def analyse(folder, code, l_c, l_g, q_c, q_g):
    folder = Path(folder)
    amplifier = read_table(folder / f"amp_c{code}.txt", ["frequency", "nf_db"])
    f_star, nf_star = refine_minimum(amplifier["frequency"], amplifier["nf_db"])

    frequency, r_opt, x_opt = noise_parameters(folder, code)
    bank_frequency, matrix = read_two_port(folder / f"bank_c{code}.txt", "y")
    _same_grid(f"bank_c{code}.txt", bank_frequency, frequency)
    y = {f"y{row + 1}{column + 1}": matrix[:, row, column] for row in (0, 1) for column in (0, 1)}
    c_bank, _, _ = bank_two_port(bank_frequency, y["y11"], y["y12"], y["y21"], y["y22"])

    x_opt_star = float(np.interp(f_star, frequency, x_opt))
    r_opt_star = float(np.interp(f_star, frequency, r_opt))
    c_bank_star = float(np.interp(f_star, frequency, c_bank))
    c_equation, d_ohm = cm_equation(f_star, l_c, l_g, x_opt_star)

    w = 2 * math.pi * frequency
    x_source = shunt_section(frequency, l_c)[1] + w * l_g - 1 / (w * c_bank)
    try:
        f_match = reactance_match_frequency(frequency, x_source, x_opt)
    except ValueError:
        f_match = math.nan

    # Port 3 of the pull deck sits on rf_in beside xlc, so the measured Y11
    # carries L_c. Its model admittance is taken out here, and L_c comes back
    # as an element of the network.
    z_lc, z_lg = coil.impedance(frequency, l_c, q_c), coil.impedance(frequency, l_g, q_g)
    bank = [y["y11"] - 1 / z_lc, y["y12"], y["y21"], y["y22"]]
    try:
        f_match_full = full_match_frequency(frequency, *bank, z_lc, z_lg, x_opt)
    except ValueError:
        f_match_full = math.nan
    bank_star = [np.interp(f_star, frequency, part.real) + 1j * np.interp(f_star, frequency, part.imag)
                 for part in bank]
    c_full = full_network_capacitance(f_star, *bank_star, coil.impedance(f_star, l_c, q_c),
                                      coil.impedance(f_star, l_g, q_g), x_opt_star)
    error_network, error_offset = error_split_pct(c_bank_star, c_full, c_equation)

    return {"error_pct": cm_error_pct(c_bank_star, c_equation), "d_ohm": d_ohm,
            "x_opt_ohm": x_opt_star, "r_opt_ohm": r_opt_star, "f_star_ghz": f_star / 1e9,
            "f_match_ghz": f_match / 1e9, "nf_star_db": nf_star,
            "c_bank_pf": c_bank_star * 1e12, "c_equation_pf": c_equation * 1e12,
            "f_match_full_ghz": f_match_full / 1e9, "c_full_pf": c_full * 1e12,
            "error_network_pct": error_network, "error_offset_pct": error_offset}
