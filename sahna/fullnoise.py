# ==============================================================================
# fullnoise.py  Input-switch thermal noise missing from the kit model
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sahna.procedure import NF, spice_number, two_port_columns, two_port_lets
from sahna.subband import COLUMNS, SWEEP_START_MHZ, SWEEP_STEP_MHZ, SWEEP_STOP_MHZ
from sahna.tables import TableError, read_table

BANK          = "bank_in"
LEVELS        = "bias"
BANK_SUPPLIES = ("vgh", "vss")
SWITCH_MODEL  = "sky130_fd_pr__nfet_01v8"
REFERENCE_OHM = 25.0
FLOOR_OHM     = 1e-3
PORT_SIDE     = "rf_in"

# band of the restoration: the switch and bank tables, 100 MHz steps
POINTS, START, STOP = 11, 1.7e9, 2.7e9
MIDDLE_HZ = 2.2e9
BAND_POINTS = (SWEEP_STOP_MHZ - SWEEP_START_MHZ) // SWEEP_STEP_MHZ + 1

# pair check: a noisy resistor and its noiseless negative twin in series with
# the reference must double the reference's noise power
PAIR_TOLERANCE = 1e-3


class FullNoiseError(ValueError):
    """A netlist or table from which the restoration cannot be made."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FullNoiseError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Ports and body lines of one subcircuit."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{name}\s", line + " ")]
    if len(starts) != 1:
        raise FullNoiseError(f"the netlist has {len(starts)} subcircuits {name}, not one")
    header = lines[starts[0]].split()
    ports = [word.lower() for word in header[2:] if "=" not in word]
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\.ends\b", line):
            return ports, body
        body.append(line)
    raise FullNoiseError(f"subcircuit {name} has no .ends")


@dataclass(frozen=True)
class Finger:
    """One transistor of a switch: its nets and parameter text."""

    drain: str
    gate: str
    source: str
    parameters: str


@dataclass(frozen=True)
class Switch:
    """Switch of one input unit, as the netlist gives it."""

    unit: int
    nets: tuple
    fingers: tuple
    width_um: float


def _transistors(body):
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() not in "xm" or len(words) < 6 or "fet" not in words[5].lower():
            continue
        found.append((words[5].lower(), [word.lower() for word in words[1:5]], " ".join(words[6:])))
    return found


def _parameter(parameters, name, default=None):
    match = re.search(rf"(?i)(?:^|\s){name}\s*=\s*(\S+)", parameters)
    if not match:
        if default is None:
            raise FullNoiseError(f"a switch transistor has no {name}: '{parameters}'")
        return default
    return spice_number(match[1])


def bank_switches(text):
    """Switches of the bank's units, found through the bit inverters.

    Unit i's switch is every SWITCH_MODEL transistor whose gate is the output
    of the inverter on bit i and whose channel joins two nets other than the
    supplies. The widths are summed over the fingers, so an extracted switch
    drawn finger by finger gives the schematic's width.
    """
    ports, body = subcircuit(text, BANK)
    bits = sorted((port for port in ports if re.fullmatch(r"b\d+", port)), key=lambda bit: int(bit[1:]))
    if not bits or bits != [f"b{unit}" for unit in range(len(bits))]:
        raise FullNoiseError(f"{BANK} has bits {bits}, not b0 to bN")
    for needed in ("rf_in", "mid", *BANK_SUPPLIES):
        if needed not in ports:
            raise FullNoiseError(f"{BANK} has no port {needed}")
    supplies = set(BANK_SUPPLIES)
    transistors = _transistors(body)

    switches = []
    for unit, bit in enumerate(bits):
        outputs = {net for _, (drain, gate, source, _), _ in transistors if gate == bit
                   for net in (drain, source) if net not in supplies}
        if len(outputs) != 1:
            raise FullNoiseError(f"bit {bit} drives {len(outputs)} nets, not one inverter output")
        gate_net = outputs.pop()
        fingers, nets = [], set()
        for model, (drain, gate, source, _), parameters in transistors:
            if gate != gate_net or drain in supplies or source in supplies:
                continue
            if model != SWITCH_MODEL:
                raise FullNoiseError(f"unit {unit}'s switch is a {model}, not a {SWITCH_MODEL}")
            nets.add(frozenset((drain, source)))
            fingers.append(Finger(drain, gate, source, parameters))
        if not fingers:
            raise FullNoiseError(f"unit {unit} has no switch on {gate_net}")
        if len(nets) != 1 or len(next(iter(nets))) != 2:
            raise FullNoiseError(f"unit {unit}'s switch fingers do not share one pair of nets")
        width = sum(_parameter(finger.parameters, "w") * _parameter(finger.parameters, "m", 1.0)
                    for finger in fingers)
        switches.append(Switch(unit, tuple(sorted(nets.pop())), tuple(fingers), width))
    return switches


def port_restored_top(text, side=PORT_SIDE):
    """Top level with a noisy pair of {rfull} and -{rfull} at one bank port."""
    if side not in ("rf_in", "mid"):
        raise FullNoiseError(f"side must be rf_in or mid, not {side}")
    pattern = re.compile(rf"(?im)^(x\S+\s+)(\S+)(\s+)(\S+)(\s+.*\s{BANK})[ \t]*$")
    matches = pattern.findall(text)
    if len(matches) != 1:
        raise FullNoiseError(f"the top level has {len(matches)} instances of {BANK}, not one")

    def restore(match):
        rf_net, mid_net = match[2], match[4]
        port = mid_net if side == "mid" else rf_net
        inner, pair = f"{port}_full", f"{port}_pair"
        ports = (rf_net, inner) if side == "mid" else (inner, mid_net)
        return (f"{match[1]}{ports[0]}{match[3]}{ports[1]}{match[5]}\n"
                f"rfull   {inner} {pair} {{rfull}}\n"
                f"rcancel {pair} {port} {{-rfull}} noisy=0")

    return pattern.sub(restore, text)


def switch_restored_bank(text, switches, name):
    """Copy of the bank under a new name with a noisy pair in series with each switch.

    The pair of unit i is {rsw<i>} and -{rsw<i>}, on the side of the switch's
    second net, so every finger of the switch sees it.
    """
    ports, body = subcircuit(text, BANK)
    owner = {(finger.drain, finger.gate, finger.source, finger.parameters): switch
             for switch in switches for finger in switch.fingers}
    lines, moved = [f".subckt {name} {' '.join(ports)}"], 0
    for line in body:
        words = line.split()
        switch = None
        if len(words) >= 6 and words[0][0].lower() in "xm":
            key = (*(word.lower() for word in words[1:4]), " ".join(words[6:]))
            switch = owner.get(key)
        if switch is not None:
            outer = switch.nets[1]
            words = [f"nfull{switch.unit}" if index in (1, 3) and word.lower() == outer else word
                     for index, word in enumerate(words)]
            moved += 1
        lines.append(" ".join(words))
    if moved != sum(len(switch.fingers) for switch in switches):
        raise FullNoiseError("not every switch finger was found in the bank")
    for switch in switches:
        unit = switch.unit
        lines += [f"rsw{unit}full   nfull{unit} npair{unit} {{rsw{unit}}}",
                  f"rsw{unit}cancel npair{unit} {switch.nets[1]} {{-rsw{unit}}} noisy=0"]
    return "\n".join(lines + [f".ends {name}", ""])


# ------------------------------------------------------------------------------
# Measurement deck
# ------------------------------------------------------------------------------

def _bit_sources(units):
    return [f"vb{unit}     b{unit}      0      {{vdd*(floor(code/{2 ** unit}) - 2*floor(code/{2 ** (unit + 1)}))}}"
            for unit in range(units)]


def measure_deck(header, netlist, switches, ports, level_ports):
    """Switches alone against a resistor, and the bank's Y at every code.

    Each switch is rebuilt from its own fingers with its gate on vgh and both
    nets at 0 V, as an on unit sits in the bank. The bias block sets the
    bank's levels from the bits, as in the amplifier.
    """
    units = len(switches)
    sweep = f"lin {POINTS} {START} {STOP}"
    # the bank's bit inputs are the bias block's vgh-level copies cN
    nets = {"rf_in": "bank_rf", "mid": "bank_mid", "vss": "0"}
    bank_ports = " ".join(nets.get(port, re.sub(r"^b(\d+)$", r"c\1", port)) for port in ports)
    level_nets = " ".join("0" if port == "vss" else port for port in level_ports)
    lines = ["* Sahna full noise: input switches alone and the bank between two ports",
             f'.include "{header}"', f'.include "{netlist}"', ".param code = 0",
             *_bit_sources(units),
             "vdd     vdd     0      {vdd}",
             "ibias   vdd     iref   dc 100u",
             f"xlevels {level_nets} {LEVELS}"]
    for switch in switches:
        node = {switch.nets[0]: f"s{switch.unit}", switch.nets[1]: "0"}
        for index, finger in enumerate(switch.fingers):
            lines.append(f"x{switch.unit}f{index} {node[finger.drain]} vgh {node[finger.source]} 0 "
                         f"{SWITCH_MODEL} {finger.parameters}")
        lines.append(f"itest{switch.unit}  0       s{switch.unit}     dc 0 ac 1")
    lines += [f"rref    sref    0      {REFERENCE_OHM}",
              "iref    0       sref   dc 0 ac 1",
              f"rpair   spair   spm    {REFERENCE_OHM}",
              f"rminus  spm     spr    {-REFERENCE_OHM} noisy=0",
              f"rpref   spr     0      {REFERENCE_OHM}",
              "ipair   0       spair  dc 0 ac 1",
              "vport1  bank_rf  0     dc 0 ac 0 portnum 1 z0 50",
              "vport2  bank_mid 0     dc 0 ac 0 portnum 2 z0 50",
              f"xbank   {bank_ports} {BANK}",
              ".control", "set wr_singlescale", "set wr_vecnames", f"ac {sweep}"]
    columns = []
    for switch in switches:
        unit = switch.unit
        lines += [f"let z{unit}_re = real(v(s{unit}))", f"let z{unit}_im = imag(v(s{unit}))"]
        columns += [f"z{unit}_re", f"z{unit}_im"]
    lines += [f"wrdata switch_z.txt {' '.join(columns)}", "destroy all"]
    probes = [(f"s{switch.unit}", f"itest{switch.unit}", f"switch_noise{switch.unit}") for switch in switches]
    probes += [("sref", "iref", "reference_noise"), ("spair", "ipair", "pair_noise")]
    for node, source, table in probes:
        lines += [f"noise v({node}) {source} {sweep}", "setplot noise1",
                  f"wrdata {table}.txt onoise_spectrum", "destroy all"]
    for code in range(2 ** units):
        lines += [f"alterparam code = {code}", "reset", f"sp {sweep}", *two_port_lets("y", (1, 2)),
                  f"wrdata bank_c{code}.txt {' '.join(two_port_columns('y'))}", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def _positive(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise FullNoiseError(f"{name} must be a non-empty 1-D sweep")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise FullNoiseError(f"{name} must be finite and positive")
    return array


def switch_share(switch_noise, reference_noise, switch_ohm, reference_ohm=REFERENCE_OHM):
    """Share of 4kT Re(Z) that a switch makes, from noise voltages in one run.

    switch_noise and reference_noise are output noise densities (V/rtHz) of
    the switch and of a resistor of reference_ohm, so the temperature cancels.
    """
    switch_noise = _positive("switch noise", switch_noise)
    reference_noise = _positive("reference noise", reference_noise)
    switch_ohm = _positive("switch resistance", switch_ohm)
    if not switch_noise.shape == reference_noise.shape == switch_ohm.shape:
        raise FullNoiseError("switch noise, reference noise and resistance differ in length")
    return (switch_noise / reference_noise) ** 2 * float(reference_ohm) / switch_ohm


def missing_resistance(share, switch_ohm):
    """Resistance whose thermal noise the switch leaves out, (1 - share) R, never negative."""
    share = _positive("share", share)
    switch_ohm = _positive("switch resistance", switch_ohm)
    return np.clip(1.0 - share, 0.0, None) * switch_ohm


def referred_resistance(series, missing, code):
    """Noise resistance at the bank's port that restores the on switches of one code.

    series[c] is the bank's series admittance -Y12 at code c over frequency,
    missing[i] the missing noise resistance of unit i's switch. Unit i is on
    when bit i of the code is low, and its branch admittance is taken as the
    rise of the series admittance when its bit goes low, with the other bits
    held. A noise voltage e in series with branch i appears at the bank's
    terminals as e Y_i / Y_bank, so the powers add as
    sum over on units of missing_i |Y_i / Y_bank|^2.
    """
    series = np.asarray(series, dtype=complex)
    missing = np.asarray(missing, dtype=float)
    units = missing.shape[0] if missing.ndim == 2 else -1
    if units < 1 or series.ndim != 2 or series.shape[0] != 2 ** units:
        raise FullNoiseError(f"need 2^N codes of series admittance for N units, "
                             f"not {series.shape[0] if series.ndim else 0} for {units}")
    if series.shape[1] != missing.shape[1]:
        raise FullNoiseError("series admittance and missing resistance differ in length")
    if not (np.all(np.isfinite(series)) and np.all(np.isfinite(missing))) or np.any(missing < 0):
        raise FullNoiseError("series admittance and missing resistance must be finite, "
                             "and the resistance not negative")
    if not 0 <= code < series.shape[0]:
        raise FullNoiseError(f"code {code} is outside 0 to {series.shape[0] - 1}")
    bank = series[code]
    if np.any(bank.imag <= 0):
        raise FullNoiseError(f"code {code}: the bank is not capacitive")

    total = np.zeros(series.shape[1])
    for unit in range(units):
        if code >> unit & 1:
            continue
        branch = bank - series[code | 1 << unit]
        if np.any(branch.imag <= 0):
            raise FullNoiseError(f"code {code}: unit {unit} adds no capacitance when its bit is low")
        total += missing[unit] * np.abs(branch / bank) ** 2
    return total


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Restoration:
    """Switch figures at MIDDLE_HZ and the noise resistance applied at each code."""

    share: tuple
    resistance_ohm: tuple
    missing_ohm: np.ndarray
    applied_ohm: tuple


def _grid(path, table):
    frequency = np.asarray(table["frequency"], dtype=float)
    expected = np.linspace(START, STOP, POINTS)
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-9, atol=0.0):
        raise FullNoiseError(f"{path}: not on the grid of {POINTS} points from {START:.4g} to {STOP:.4g} Hz")
    return frequency


def _read(folder, name, columns):
    path = Path(folder) / name
    try:
        table = read_table(path, ["frequency"] + columns)
    except TableError as error:
        raise FullNoiseError(str(error)) from None
    _grid(path, table)
    return table


def read_restoration(folder, units):
    """Shares, resistances and the port resistance of every code from the measure deck's tables."""
    impedance = _read(folder, "switch_z.txt", [f"z{unit}_re" for unit in range(units)])
    reference = np.array(_read(folder, "reference_noise.txt", ["onoise_spectrum"])["onoise_spectrum"])
    pair = np.array(_read(folder, "pair_noise.txt", ["onoise_spectrum"])["onoise_spectrum"])
    doubling = (_positive("pair noise", pair) / _positive("reference noise", reference)) ** 2
    if np.any(np.abs(doubling - 2.0) > 2.0 * PAIR_TOLERANCE):
        raise FullNoiseError(f"a noiseless negative resistor does not cancel: the pair in series with "
                             f"the reference gives {doubling.min():.4f} to {doubling.max():.4f} times "
                             f"its noise power, not 2")

    shares, resistances = [], []
    for unit in range(units):
        noise = _read(folder, f"switch_noise{unit}.txt", ["onoise_spectrum"])["onoise_spectrum"]
        resistance = np.array(impedance[f"z{unit}_re"])
        shares.append(switch_share(noise, reference, resistance))
        resistances.append(resistance)
    shares, resistances = np.array(shares), np.array(resistances)
    missing = np.array([missing_resistance(share, ohm) for share, ohm in zip(shares, resistances)])

    series = []
    for code in range(2 ** units):
        table = _read(folder, f"bank_c{code}.txt", two_port_columns("y"))
        series.append(-(np.array(table["y12_re"]) + 1j * np.array(table["y12_im"])))
    series = np.array(series)

    applied = [float(referred_resistance(series, missing, code).max()) for code in range(2 ** units)]
    middle = int(np.argmin(np.abs(np.linspace(START, STOP, POINTS) - MIDDLE_HZ)))
    return Restoration(share=tuple(float(share[middle]) for share in shares),
                       resistance_ohm=tuple(float(ohm[middle]) for ohm in resistances),
                       missing_ohm=missing,
                       applied_ohm=tuple(applied))


# ------------------------------------------------------------------------------
# Amplifier decks
# ------------------------------------------------------------------------------

def top_with_bank(text, name):
    """Top level whose input bank instance names another subcircuit."""
    renamed, count = re.subn(rf"(?im)^(x\S+\s+\S+\s+\S+\s+.*\s){BANK}[ \t]*$", rf"\g<1>{name}", text)
    if count != 1:
        raise FullNoiseError(f"the top level has {count} instances of {BANK}, not one")
    return renamed


def band_deck(common, settings, title, table="band"):
    """NF, S11 and S21 of every code on the band bench's grid, each code's parameters set first."""
    sweep = f"lin {BAND_POINTS} {SWEEP_START_MHZ}e6 {SWEEP_STOP_MHZ}e6"
    names = sorted({name for values in settings for name in values})
    lines = [f"* {title}", common]
    if names:
        lines.append(".param " + " ".join(f"{name} = {FLOOR_OHM}" for name in names))
    lines += ["vin     rf_in   0      dc 0 ac 1 portnum 1 z0 50",
              "xdut    rf_in   rf_out vdd 0 iref b0 b1 b2 sahna_lna",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for code, values in enumerate(settings):
        lines += [f"alterparam code = {code}"]
        lines += [f"alterparam {name} = {max(FLOOR_OHM, value):.8g}" for name, value in sorted(values.items())]
        lines += ["reset", f"noise v(rf_out) vin {sweep}", "setplot noise1", NF.format(r=50),
                  f"sp {sweep}", "let s11_db = db(s_1_1)", "let s21_db = db(s_2_1)",
                  "let nf_db = noise1.nf_db", f"wrdata {table}_c{code}.txt nf_db s11_db s21_db",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_sweeps(folder, codes, table="band"):
    """Band tables of every code, in code order."""
    try:
        return [read_table(Path(folder) / f"{table}_c{code}.txt", COLUMNS) for code in codes]
    except TableError as error:
        raise FullNoiseError(str(error)) from None
