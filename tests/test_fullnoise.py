# ==============================================================================
# test_fullnoise.py  Restoration of the input switches' thermal noise
# ==============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sahna import fullnoise
from sahna.fullnoise import FullNoiseError
from sahna.procedure import TOP, two_port_columns
from table_files import write_table

ROOT      = Path(__file__).resolve().parents[1]
BENCH     = ROOT / "benches" / "band_full_noise.py"
CHECK     = ROOT / "benches" / "full_noise_check.py"
BANK_TEXT = (ROOT / "circuits" / "bank_in.sp").read_text()
TOP_TEXT  = TOP.read_text()
BOLTZMANN = 1.380649e-23
FREQUENCY = np.linspace(fullnoise.START, fullnoise.STOP, fullnoise.POINTS)
OMEGA     = 2 * math.pi * FREQUENCY


def bench_module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


band_full_noise  = bench_module(BENCH)
full_noise_check = bench_module(CHECK)


# ------------------------------------------------------------------------------
# Referral to the bank's port
# ------------------------------------------------------------------------------

def branch(resistance, capacitance):
    return 1.0 / (resistance + 1.0 / (1j * OMEGA * capacitance))


def test_referred_resistance_two_branches():
    # fixed 0.5 pF beside one unit of 1 pF and 30 ohm, unit on at code 0
    fixed, unit = 1j * OMEGA * 0.5e-12, branch(30.0, 1e-12)
    series = np.array([fixed + unit, fixed])
    missing = np.full((1, FREQUENCY.size), 6.0)

    # noise voltage in the unit's loop, divided by the fixed branch
    z_fixed, z_unit = 1 / fixed, 1 / unit
    direct = 6.0 * np.abs(z_fixed / (z_unit + z_fixed)) ** 2
    assert fullnoise.referred_resistance(series, missing, 0) == pytest.approx(direct, rel=1e-12)
    assert 1.0 < direct.min() and direct.max() < 6.0
    assert np.all(fullnoise.referred_resistance(series, missing, 1) == 0.0)


def test_referred_resistance_three_branches_every_code():
    fixed = 1j * OMEGA * 0.55e-12
    units = [branch(95.0, 0.164e-12), branch(28.0, 0.66e-12)]
    missing = np.array([np.full(FREQUENCY.size, 20.0), np.full(FREQUENCY.size, 6.0)])
    series = np.array([fixed + sum(unit for index, unit in enumerate(units) if not code >> index & 1)
                       for code in range(4)])
    for code in range(4):
        on = [index for index in range(2) if not code >> index & 1]
        total = fixed + sum(units[index] for index in on)
        direct = sum(missing[index] * np.abs(units[index] / total) ** 2 for index in on)
        assert fullnoise.referred_resistance(series, missing, code) == pytest.approx(direct, rel=1e-12)


def test_referred_resistance_inverted_bits_raises():
    fixed, unit = 1j * OMEGA * 0.5e-12, branch(30.0, 1e-12)
    series = np.array([fixed, fixed + unit])
    with pytest.raises(FullNoiseError, match="adds no capacitance"):
        fullnoise.referred_resistance(series, np.ones((1, FREQUENCY.size)), 0)


@pytest.mark.parametrize("series, missing, code", [
    (np.ones((3, 11)) * 1j, np.ones((1, 11)), 0),
    (np.ones((2, 11)) * 1j, np.ones((1, 10)), 0),
    (np.ones((2, 11)) * 1j, -np.ones((1, 11)), 0),
    (np.full((2, 11), np.nan) * 1j, np.ones((1, 11)), 0),
    (np.ones((2, 11)) * 1j, np.ones((1, 11)), 2),
    (-np.ones((2, 11)) * 1j, np.ones((1, 11)), 1),
])
def test_referred_resistance_garbled_raises(series, missing, code):
    with pytest.raises(FullNoiseError):
        fullnoise.referred_resistance(series, missing, code)


# ------------------------------------------------------------------------------
# Switch share
# ------------------------------------------------------------------------------

def test_switch_share_known_answer():
    kelvin = 300.0
    switch = np.full(5, math.sqrt(4 * BOLTZMANN * kelvin * 0.6 * 50.0))
    reference = np.full(5, math.sqrt(4 * BOLTZMANN * kelvin * 25.0))
    assert fullnoise.switch_share(switch, reference, np.full(5, 50.0)) == pytest.approx(0.6, rel=1e-12)
    assert fullnoise.switch_share(reference, switch, np.full(5, 50.0)) == pytest.approx(25 / (0.6 * 100), rel=1e-12)


@pytest.mark.parametrize("switch, reference, ohm", [
    ([1.0, 2.0], [1.0], [1.0, 1.0]),
    ([1.0, math.nan], [1.0, 1.0], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, 0.0], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, 1.0], [1.0, -5.0]),
    ([], [], []),
])
def test_switch_share_garbled_raises(switch, reference, ohm):
    with pytest.raises(FullNoiseError):
        fullnoise.switch_share(switch, reference, ohm)


def test_missing_resistance():
    missing = fullnoise.missing_resistance([0.8, 0.34, 1.2], [50.0, 16.0, 30.0])
    assert missing == pytest.approx([10.0, 0.66 * 16.0, 0.0], rel=1e-12)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

SHARES    = (0.78, 0.70, 0.34)
RESISTANCE = (95.0, 50.0, 28.0)
FIXED_PF  = 0.55
UNIT_PF   = (0.164, 0.33, 0.66)
KELVIN    = 300.0


def bank_series(code):
    series = 1j * OMEGA * FIXED_PF * 1e-12
    for unit, (ohm, picofarad) in enumerate(zip(RESISTANCE, UNIT_PF)):
        if not code >> unit & 1:
            series = series + branch(ohm, picofarad * 1e-12)
    return series


def write_tables(folder, pair_ratio=2.0):
    reference = np.full(FREQUENCY.size, math.sqrt(4 * BOLTZMANN * KELVIN * fullnoise.REFERENCE_OHM))
    columns = {"frequency": FREQUENCY}
    for unit, ohm in enumerate(RESISTANCE):
        columns[f"z{unit}_re"] = np.full(FREQUENCY.size, ohm)
        columns[f"z{unit}_im"] = np.full(FREQUENCY.size, -1.0)
        noise = np.full(FREQUENCY.size, math.sqrt(4 * BOLTZMANN * KELVIN * SHARES[unit] * ohm))
        write_table(folder / f"switch_noise{unit}.txt", {"frequency": FREQUENCY, "onoise_spectrum": noise})
    write_table(folder / "switch_z.txt", columns)
    write_table(folder / "reference_noise.txt", {"frequency": FREQUENCY, "onoise_spectrum": reference})
    write_table(folder / "pair_noise.txt",
                {"frequency": FREQUENCY, "onoise_spectrum": reference * math.sqrt(pair_ratio)})
    for code in range(8):
        y12 = -bank_series(code)
        parts = {"y11": -y12 + 1e-3j, "y12": y12, "y21": y12, "y22": -y12 + 1e-4j}
        values = {"frequency": FREQUENCY}
        for name, value in parts.items():
            values[f"{name}_re"], values[f"{name}_im"] = value.real, value.imag
        write_table(folder / f"bank_c{code}.txt", values)


def test_read_restoration_known_answer(tmp_path):
    write_tables(tmp_path)
    restoration = fullnoise.read_restoration(tmp_path, 3)
    assert restoration.share == pytest.approx(SHARES, rel=1e-9)
    assert restoration.resistance_ohm == pytest.approx(RESISTANCE, rel=1e-12)
    for code in range(8):
        total = bank_series(code)
        expected = sum((1 - SHARES[unit]) * RESISTANCE[unit]
                       * np.abs(branch(RESISTANCE[unit], UNIT_PF[unit] * 1e-12) / total) ** 2
                       for unit in range(3) if not code >> unit & 1)
        expected = np.max(expected) if code != 7 else 0.0
        assert restoration.applied_ohm[code] == pytest.approx(expected, rel=1e-8, abs=1e-12)
    assert restoration.applied_ohm[7] == 0.0
    assert restoration.applied_ohm[0] > restoration.applied_ohm[6] > 0.0


def test_read_restoration_missing_table_raises(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "bank_c5.txt").unlink()
    with pytest.raises(FullNoiseError, match="bank_c5"):
        fullnoise.read_restoration(tmp_path, 3)


def test_read_restoration_garbled_table_raises(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "switch_noise1.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FullNoiseError, match="switch_noise1"):
        fullnoise.read_restoration(tmp_path, 3)


def test_read_restoration_off_grid_raises(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "reference_noise.txt"
    path.write_text(path.read_text().replace("1.7000000000e+09", "1.6500000000e+09"))
    with pytest.raises(FullNoiseError, match="grid"):
        fullnoise.read_restoration(tmp_path, 3)


@pytest.mark.parametrize("ratio", [1.0, 3.0])
def test_read_restoration_pair_not_cancelling_raises(tmp_path, ratio):
    write_tables(tmp_path, pair_ratio=ratio)
    with pytest.raises(FullNoiseError, match="does not cancel"):
        fullnoise.read_restoration(tmp_path, 3)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def schematic_widths():
    return [float(width) for width in
            re.findall(r"(?im)^xsw\d\s.*?\bw=([0-9.]+)", BANK_TEXT)]


def test_bank_switches_of_the_schematic():
    switches = fullnoise.bank_switches(BANK_TEXT)
    assert [switch.unit for switch in switches] == [0, 1, 2]
    assert [switch.width_um for switch in switches] == pytest.approx(schematic_widths())
    assert all(len(switch.fingers) == 1 for switch in switches)


EXTRACTED = """
.subckt bank_in rf_in mid b0 b1 m0 m1 vgh vss
X0 na0 g0 nb0 vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.15
X1 nb0 g0 na0 vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62
+ as=0.66 ps=4.33 w=4 l=0.15
X2 g0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 g0 b0 vgh vgh sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 n1 b1 vgh vgh sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 na1 n1 nb1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3
X7 m0 na0 vss sky130_fd_pr__res_high_po w=0.35 l=100
C0 na0 vss 2f
.ends
"""


def test_bank_switches_finger_by_finger():
    switches = fullnoise.bank_switches(EXTRACTED)
    assert [switch.width_um for switch in switches] == pytest.approx([8.0, 15.0])
    assert switches[0].nets == ("na0", "nb0")
    assert len(switches[0].fingers) == 2


@pytest.mark.parametrize("old, new, message", [
    ("C0 na0", "X8 na1 n1 nx1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\nC0 na0", "one pair"),
    ("X6 na1 n1 nb1 vss sky130_fd_pr__nfet_01v8", "X6 na1 n1 nb1 vss sky130_fd_pr__nfet_01v8_lvt", "not a"),
    ("X4 n1 b1 vss", "X4 n2 b1 vss", "inverter"),
    ("mid b0 b1 m0", "mid b0 b2 m0", "bits"),
    ("m1 vgh vss", "m1 vdd vss", "no port vgh"),
    (".ends", "", "no .ends"),
])
def test_bank_switches_garbled_raises(old, new, message):
    with pytest.raises(FullNoiseError, match=message):
        fullnoise.bank_switches(EXTRACTED.replace(old, new, 1))


def test_bank_switches_missing_bank_raises():
    with pytest.raises(FullNoiseError):
        fullnoise.bank_switches(EXTRACTED.replace("bank_in", "bank_out"))


def instance_nets(text, name):
    return re.search(rf"(?im)^{name}\s+(.*)$", text)[1].split()


@pytest.mark.parametrize("side, port", [("rf_in", "bank_rf"), ("mid", "bank_mid")])
def test_port_restored_top(side, port):
    text = fullnoise.port_restored_top(TOP_TEXT, side)
    bank = instance_nets(text, "xbin")
    original = instance_nets(TOP_TEXT, "xbin")
    index = 0 if side == "rf_in" else 1
    assert bank[index] == f"{port}_full"
    assert bank[1 - index] == original[1 - index] and bank[2:] == original[2:]
    assert instance_nets(text, "rfull") == [f"{port}_full", f"{port}_pair", "{rfull}"]
    assert instance_nets(text, "rcancel") == [f"{port}_pair", port, "{-rfull}", "noisy=0"]
    assert fullnoise.PORT_SIDE == "rf_in"


@pytest.mark.parametrize("text, side", [
    (TOP_TEXT, "gate"),
    (TOP_TEXT.replace("bank_in", "bank_out", 1), "rf_in"),
    (TOP_TEXT + "\nxbin2   a b b0 b1 b2 m0 m1 m2 vgh vss  bank_in\n", "rf_in"),
])
def test_port_restored_top_garbled_raises(text, side):
    with pytest.raises(FullNoiseError):
        fullnoise.port_restored_top(text, side)


def test_switch_restored_bank():
    switches = fullnoise.bank_switches(EXTRACTED)
    text = fullnoise.switch_restored_bank(EXTRACTED, switches, "bank_check")
    assert text.startswith(".subckt bank_check rf_in mid b0 b1 m0 m1 vgh vss")
    assert instance_nets(text, "X0")[:3] == ["na0", "g0", "nfull0"]
    assert instance_nets(text, "X1")[:3] == ["nfull0", "g0", "na0"]
    assert instance_nets(text, "rsw0cancel") == ["npair0", "nb0", "{-rsw0}", "noisy=0"]
    assert instance_nets(text, "rsw1full") == ["nfull1", "npair1", "{rsw1}"]
    assert "nfull" not in " ".join(instance_nets(text, "X2"))


def test_switch_restored_bank_lost_finger_raises():
    switches = fullnoise.bank_switches(EXTRACTED)
    changed = EXTRACTED.replace("ad=0.66 pd=4.33 as=1.24", "ad=0.67 pd=4.33 as=1.24")
    with pytest.raises(FullNoiseError, match="finger"):
        fullnoise.switch_restored_bank(changed, switches, "bank_check")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def code_runs(deck):
    """Control lines of a deck after each alterparam of the code, in deck order."""
    control = deck.split("\n.control\n")[1].split("\n.endc")[0].splitlines()
    runs = []
    for line in control:
        match = re.fullmatch(r"alterparam code = (\S+)", line)
        if match:
            runs.append((int(match[1]), []))
        elif runs:
            runs[-1][1].append(line)
    return runs


def bit_levels(deck, code):
    """Bit nets of a deck and their levels at one code, with vdd at 1."""
    sources = re.findall(r"(?m)^vb\d+\s+(\S+)\s+0\s+\{(.*)\}$", deck)
    return {net: eval(expression, {"floor": math.floor, "vdd": 1.0, "code": code})
            for net, expression in sources}


def nf_reference_ohm(line):
    assert line.startswith("let nf_db = 10*log10(1 + inoise_spectrum^2/(4*"), line
    boltzmann, kelvin, ohm = (float(word) for word in line.split("(4*")[1].rstrip(")").split("*"))
    assert (boltzmann, kelvin) == (BOLTZMANN, 290.0)
    return ohm


def value_of(line):
    return float(line.split("=")[1])


def measure_deck():
    switches = fullnoise.bank_switches(BANK_TEXT)
    ports, _ = fullnoise.subcircuit(BANK_TEXT, "bank_in")
    levels = ["iref", "vbias", "b0", "b1", "b2", "c0", "c1", "c2", "m0", "m1", "m2", "vgh", "vdd", "vss"]
    return switches, fullnoise.measure_deck("header.spice", "cells.spice", switches, ports, levels)


def test_measure_deck_writes_every_table_read():
    _, deck = measure_deck()
    written = set(re.findall(r"(?m)^wrdata (\S+)", deck))
    expected = {"switch_z.txt", "reference_noise.txt", "pair_noise.txt"}
    expected |= {f"switch_noise{unit}.txt" for unit in range(3)} | {f"bank_c{code}.txt" for code in range(8)}
    assert written == expected
    assert re.search(r"(?m)^xbank\s+bank_rf bank_mid c0 c1 c2 m0 m1 m2 vgh 0 bank_in$", deck)
    assert re.search(r"(?m)^xlevels\s+iref vbias b0 b1 b2 c0 c1 c2 m0 m1 m2 vgh vdd 0 bias$", deck)
    assert " ".join(two_port_columns("y")) in deck


def test_measure_deck_bits_lsb_first():
    _, deck = measure_deck()
    for code in range(8):
        assert bit_levels(deck, code) == {f"b{unit}": float(code >> unit & 1) for unit in range(3)}


def test_measure_deck_switches_and_references():
    switches, deck = measure_deck()
    for switch in switches:
        unit, finger = switch.unit, switch.fingers[0]
        assert instance_nets(deck, f"x{unit}f0") == [f"s{unit}", "vgh", "0", "0", fullnoise.SWITCH_MODEL,
                                                     *finger.parameters.split()]
        assert instance_nets(deck, f"itest{unit}") == ["0", f"s{unit}", "dc", "0", "ac", "1"]
    assert [switch.width_um for switch in switches] == pytest.approx(schematic_widths())
    assert instance_nets(deck, "rref") == ["sref", "0", "25.0"]
    assert instance_nets(deck, "rpair") == ["spair", "spm", "25.0"]
    assert instance_nets(deck, "rminus") == ["spm", "spr", "-25.0", "noisy=0"]
    assert instance_nets(deck, "rpref") == ["spr", "0", "25.0"]
    assert instance_nets(deck, "vport1")[-2:] == instance_nets(deck, "vport2")[-2:] == ["z0", "50"]


def test_measure_deck_noise_runs_write_their_own_tables():
    _, deck = measure_deck()
    lines = deck.splitlines()
    runs = [(line.split()[1], line.split()[2], lines[index + 2]) for index, line in enumerate(lines)
            if line.startswith("noise ")]
    expected = [(f"v(s{unit})", f"itest{unit}", f"wrdata switch_noise{unit}.txt onoise_spectrum")
                for unit in range(3)]
    expected += [("v(sref)", "iref", "wrdata reference_noise.txt onoise_spectrum"),
                 ("v(spair)", "ipair", "wrdata pair_noise.txt onoise_spectrum")]
    assert runs == expected


def test_measure_deck_resets_each_code_in_order():
    _, deck = measure_deck()
    runs = code_runs(deck)
    assert [code for code, _ in runs] == list(range(8))
    for code, lines in runs:
        assert lines[:2] == ["reset", "sp lin 11 1700000000.0 2700000000.0"]
        assert f"wrdata bank_c{code}.txt {' '.join(two_port_columns('y'))}" in lines


# restored resistance of each code, unequal and in no order
APPLIED = (3.1, 0.7, 2.2, 1.4, 0.0, 5.5, 0.9, 0.25)


def test_amplifier_deck_pair_at_the_bank_port():
    deck = band_full_noise.amplifier_deck("header.spice", "cells.spice", TOP_TEXT, APPLIED)
    original = instance_nets(TOP_TEXT, "xbin")
    assert original[0] == "bank_rf"
    assert instance_nets(deck, "xbin") == ["bank_rf_full", *original[1:]]
    assert instance_nets(deck, "rfull") == ["bank_rf_full", "bank_rf_pair", "{rfull}"]
    assert instance_nets(deck, "rcancel") == ["bank_rf_pair", "bank_rf", "{-rfull}", "noisy=0"]
    assert re.search(r"(?m)^\.param rfull = 0\.001$", deck)


def test_amplifier_deck_each_code_with_its_resistance():
    deck = band_full_noise.amplifier_deck("header.spice", "cells.spice", TOP_TEXT, APPLIED)
    runs = code_runs(deck)
    assert [code for code, _ in runs] == list(range(8))
    for code, lines in runs:
        assert lines[0].startswith("alterparam rfull = ")
        assert value_of(lines[0]) == pytest.approx(max(fullnoise.FLOOR_OHM, APPLIED[code]), rel=1e-12)
        assert lines[1] == "reset" and lines[2].startswith("noise v(rf_out) vin ")
        assert nf_reference_ohm(lines[4]) == 50.0
        assert f"wrdata band_c{code}.txt nf_db s11_db s21_db" in lines
    assert instance_nets(deck, "vin")[-2:] == ["z0", "50"]


def test_amplifier_deck_bits_lsb_first():
    deck = band_full_noise.amplifier_deck("header.spice", "cells.spice", TOP_TEXT, APPLIED)
    for code in range(8):
        assert bit_levels(deck, code) == {f"b{unit}": float(code >> unit & 1) for unit in range(3)}


def test_band_deck_sets_each_code():
    settings = [{"rfull": 1.5}, {"rfull": 0.0}, {"rfull": 0.25, "rsw1": 2.0}]
    deck = fullnoise.band_deck("* common", settings, "title", table="port")
    assert re.search(r"(?m)^\.param rfull = 0\.001 rsw1 = 0\.001$", deck)
    runs = code_runs(deck)
    assert [code for code, _ in runs] == [0, 1, 2]
    assert [value_of(lines[0]) for _, lines in runs] == [1.5, 0.001, 0.25]
    assert runs[2][1][1] == "alterparam rsw1 = 2"
    for code, lines in runs:
        assert lines[len(settings[code])] == "reset"
        assert nf_reference_ohm(lines[len(settings[code]) + 3]) == 50.0
        assert lines[-2:] == [f"wrdata port_c{code}.txt nf_db s11_db s21_db", "destroy all"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("limit", [None, "five", "nan"])
def test_bench_without_its_environment_fails(tmp_path, limit):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path))
    if limit is not None:
        environment["SIGNOFF_NF_LIMIT_DB"] = limit
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "band_full_noise.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_NF_LIMIT_DB" in done.stderr


def test_bench_without_its_netlist_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_NF_LIMIT_DB="4.5")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "band_full_noise.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cells.spice" in done.stderr


# ------------------------------------------------------------------------------
# Check bench
# ------------------------------------------------------------------------------

# NF errors of each sub-band centre, the largest magnitude of each variant at a
# different place and with a sign that max alone would miss
ERRORS = {
    "plain":    [0.12, 0.31, 0.05],
    "port":     [0.02, -0.04, 0.01],
    "port_mid": [-0.03, 0.06, -0.05],
    "model":    [0.08, 0.02, -0.11],
}


@pytest.mark.parametrize("order", [list, lambda values: values[::-1]], ids=["given", "reversed"])
def test_check_error_lines(order):
    lines = full_noise_check.error_lines({name: order(values) for name, values in ERRORS.items()})
    assert [name for name, _ in lines] == ["nf_rise_max_db", "nf_rise_min_db", "port_error_max_db",
                                           "port_mid_error_max_db", "model_error_max_db"]
    assert [value for _, value in lines] == [0.31, 0.05, -0.04, 0.06, -0.11]
