# ==============================================================================
# procedure.py  Input-match tuning procedure, decks and analysis
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

from sahna.fitter import fit
from sahna.spice import run_deck
from sahna.tables import read_table
from sahna.twoport import BOLTZMANN, T0
from sahna.tuning import (bank_two_port, cm_equation, cm_error_pct, coil_branches, error_split_pct,
                          full_match_frequency, full_network_capacitance, measured_cm_equation,
                          measured_shunt_section, reactance_match_frequency, refine_minimum)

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

# input coils alone at the corner, written once a deck
SHUNT_COIL_TABLE = "coil_lc.txt"
GATE_COIL_TABLE  = "coil_lg.txt"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def coil_words(text, name):
    """Nodes a, b and sub, and the l and q words of a coil instance (q may be None)."""
    match = re.search(rf"(?im)^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+coil\s+l=(\S+)(?:\s+q=(\S+))?", text)
    if not match:
        raise ValueError(f"no coil {name} in the netlist")
    return match.groups()


def coil_value(text, name):
    return spice_number(coil_words(text, name)[3])


def coil_quality(text, name):
    word = coil_words(text, name)[4]
    if word is None:
        raise ValueError(f"no coil {name} with its q in the netlist")
    return spice_number(word)


def input_coils(text):
    """Drawn (l, q) of the shunt coil xlc and the gate coil xlg."""
    return {name: (coil_value(text, name), coil_quality(text, name)) for name in ("xlc", "xlg")}


def top_level():
    """The top level's text, its drawn input coils and its source-pull circuit."""
    text = TOP.read_text()
    return text, input_coils(text), pull_circuit(text)


def pull_circuit(text):
    """The amplifier without L_c and L_g, with L_g's gate-end branch left on the gate.

    The gate-end branch takes xlg's place and every block keeps its own, so a
    mismatch sample draws its devices in the same order as the amplifier's.
    """
    text = re.sub(r"(?im)^\.subckt\s+sahna_lna\s+rf_in\s+rf_out",
                  ".subckt sahna_pull gate rf_in mid rf_out", text)
    text, shunts = re.subn(r"(?im)^xlc\s+rf_in\s+\S+\s+\S+\s+coil\b.*\n", "", text)
    text, gates = re.subn(r"(?im)^xlg\s+mid\s+gate\s+(\S+)\s+coil\s+l=(\S+).*$",
                          r"xlgend  gate    \1     coil_end  l=\2", text)
    text = re.sub(r"(?im)^\.ends\s+sahna_lna", ".ends sahna_pull", text)
    if shunts != 1 or gates != 1 or ".subckt sahna_pull" not in text:
        raise ValueError("the netlist does not have the expected input coils and ports")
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


def pull_deck(common, coils, title="Sahna tuning: source-pull of the core at its gate", sources=SOURCES):
    """Core and bank two-ports and a source-pull at the gate, every code.

    coils holds the drawn (l, q) of xlc and xlg, which are measured alone as
    well. With no sources, the deck measures the two-ports only.
    """
    (l_c, q_c), (l_g, q_g) = coils["xlc"], coils["xlg"]
    lines = [f"* {title}", common,
             f".param rsource = {FEED_R} lsource = {FEED_L}",
             "vgate   gsource 0      dc 0 ac 1 portnum 1 z0 {rsource}",
             "lsource gsource gblock {lsource}",
             f"cblock  gblock  gate   {BLOCK_C}",
             "vbin    bankin  0      dc 0 ac 0 portnum 3 z0 50",
             "vbmid   bankmid 0      dc 0 ac 0 portnum 4 z0 50",
             "xdut    gate bankin bankmid rf_out vdd 0 iref b0 b1 b2 sahna_pull",
             "vlc     lcport  0      dc 0 ac 0 portnum 5 z0 50",
             f"xmlc    lcport  0      0       coil      l={l_c:.6g} q={q_c:.6g}",
             "vlgmid  lgmid   0      dc 0 ac 0 portnum 6 z0 50",
             "vlggate lggate  0      dc 0 ac 0 portnum 7 z0 50",
             f"xmlg    lgmid   lggate 0       coil      l={l_g:.6g} q={q_g:.6g}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        # core from the gate to rf_out (ports 1 and 2), bank (ports 3 and 4)
        lines += [f"alterparam rsource = {FEED_R}", f"alterparam lsource = {FEED_L}"]
        lines += select_code(code) + [f"sp lin {PULL_POINTS} {PULL_START} {PULL_STOP}"]
        for name, ports in (("bank", (3, 4)), ("core", (1, 2))):
            lines += two_port_lets("y", ports) + [f"wrdata {name}_c{code}.txt {' '.join(two_port_columns('y'))}"]
        if code == CODES[0]:
            # L_c from a with b and sub grounded (port 5), L_g from mid and gate (ports 6 and 7)
            lines += ["let y_re = real(y_5_5)", "let y_im = imag(y_5_5)",
                      f"wrdata {SHUNT_COIL_TABLE} y_re y_im"]
            lines += two_port_lets("y", (6, 7)) + [f"wrdata {GATE_COIL_TABLE} {' '.join(two_port_columns('y'))}"]
        lines.append("destroy all")
        for index, (resistance, inductance) in enumerate(sources):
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

    # A nan slips past the benches' spread test between two decks, and a zero or
    # negative current gives a spread that means nothing, so both are refused.
    for code, value in found.items():
        if not (math.isfinite(value) and value > 0.0):
            raise ValueError(f"core current of code {code} is {value} mA")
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


def read_coils(folder):
    """Frequency, L_c's one-port admittance and L_g's two-port Y (port 1 at mid)."""
    folder = Path(folder)
    table = read_table(folder / SHUNT_COIL_TABLE, ["frequency", "y_re", "y_im"])
    frequency = np.array(table["frequency"])
    y_shunt = np.array(table["y_re"]) + 1j * np.array(table["y_im"])
    gate_frequency, y_gate = read_two_port(folder / GATE_COIL_TABLE, "y")
    _same_grid(GATE_COIL_TABLE, gate_frequency, frequency)
    return frequency, y_shunt, y_gate


def _inside_grid(name, at, frequency):
    """Raise unless at lies on the rising grid frequency, ends included."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("the source-pull frequencies do not rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{name} = {at:.6g} Hz lies outside the source-pull grid "
                         f"from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")


def interpolate_complex(at, frequency, values):
    """Complex values (first axis on frequency) at one frequency, linear in each part."""
    values = np.asarray(values, dtype=complex)
    columns = values.reshape(values.shape[0], -1).T
    found = np.array([np.interp(at, frequency, column.real) + 1j * np.interp(at, frequency, column.imag)
                      for column in columns]).reshape(values.shape[1:])
    return complex(found) if found.ndim == 0 else found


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


def analyse(folder, code, l_c, l_g):
    """The bank against the C_m equation at the lowest-NF frequency of one code.

    The equation takes the coils as measured at the corner. l_c and l_g are the
    drawn values, for the same error with the equation on them.
    """
    folder = Path(folder)
    amplifier = read_table(folder / f"amp_c{code}.txt", ["frequency", "nf_db"])
    f_star, nf_star = refine_minimum(amplifier["frequency"], amplifier["nf_db"])

    # tables on the pull grid
    frequency, r_opt, x_opt = noise_parameters(folder, code)
    bank_frequency, matrix = read_two_port(folder / f"bank_c{code}.txt", "y")
    _same_grid(f"bank_c{code}.txt", bank_frequency, frequency)
    bank = [matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]]
    c_bank, _, _ = bank_two_port(bank_frequency, *bank)
    coil_frequency, y_shunt, y_gate = read_coils(folder)
    _same_grid(SHUNT_COIL_TABLE, coil_frequency, frequency)
    z_gate_coil = coil_branches(y_gate)[0]

    # everything at f*, which np.interp would clamp to the grid's end values
    _inside_grid("f*", f_star, frequency)
    x_opt_star = float(np.interp(f_star, frequency, x_opt))
    r_opt_star = float(np.interp(f_star, frequency, r_opt))
    c_bank_star = float(np.interp(f_star, frequency, c_bank))
    bank_star = [interpolate_complex(f_star, frequency, part) for part in bank]
    y_shunt_star = interpolate_complex(f_star, frequency, y_shunt)
    y_gate_star = interpolate_complex(f_star, frequency, y_gate)
    z_gate_coil_star = coil_branches(y_gate_star)[0]
    r_shunt, x_shunt = measured_shunt_section(y_shunt_star)

    # equation on the measured coils, and on the drawn values
    c_equation, d_ohm = measured_cm_equation(f_star, y_shunt_star, z_gate_coil_star, x_opt_star)
    c_drawn, d_drawn = cm_equation(f_star, l_c, l_g, x_opt_star)

    w = 2 * math.pi * frequency
    x_source = measured_shunt_section(y_shunt)[1] + z_gate_coil.imag - 1 / (w * c_bank)
    f_match = reactance_match_frequency(frequency, x_source, x_opt)

    # whole network: the bank's shunt loads and losses, and L_g's mid-end branch
    f_match_full = full_match_frequency(frequency, *bank, y_shunt, y_gate, x_opt)
    c_full = full_network_capacitance(f_star, *bank_star, y_shunt_star, y_gate_star, x_opt_star)
    error_network, error_offset = error_split_pct(c_bank_star, c_full, c_equation)

    return {"error_pct": cm_error_pct(c_bank_star, c_equation),
            "error_drawn_pct": cm_error_pct(c_bank_star, c_drawn),
            "d_ohm": d_ohm, "d_drawn_ohm": d_drawn,
            "x_opt_ohm": x_opt_star, "r_opt_ohm": r_opt_star,
            "shunt_r_ohm": r_shunt, "shunt_x_ohm": x_shunt, "gate_coil_x_ohm": z_gate_coil_star.imag,
            "f_star_ghz": f_star / 1e9, "f_match_ghz": f_match / 1e9, "nf_star_db": nf_star,
            "c_bank_pf": c_bank_star * 1e12, "c_equation_pf": c_equation * 1e12,
            "c_equation_drawn_pf": c_drawn * 1e12,
            "f_match_full_ghz": f_match_full / 1e9, "c_full_pf": c_full * 1e12,
            "error_network_pct": error_network, "error_offset_pct": error_offset}
