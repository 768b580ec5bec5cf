# ==============================================================================
# test_procedure.py  Tests of the input-match tuning procedure
# ==============================================================================

import math
import re

import numpy as np
import pytest

from sahna import procedure
from sahna.tables import TableError
from pi_network import series_capacitance
from table_files import write_table

TOP_TEXT = procedure.TOP.read_text()


# ------------------------------------------------------------------------------
# SPICE numbers and coils
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("word, value", [
    ("4.5n",   4.5e-9),
    ("10.5N",  10.5e-9),
    ("400p",   0.4e-9),
    ("1u",     1e-6),
    ("3m",     3e-3),
    ("3meg",   3e6),
    ("2.2MEG", 2.2e6),
    ("12k",    12e3),
    ("1.7g",   1.7e9),
    ("300f",   300e-15),
    ("50",     50.0),
    ("-1.5e-3", -1.5e-3),
])
def test_spice_number(word, value):
    assert procedure.spice_number(word) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("word", ["coil", "4.5x", "10nH", "", "n", "1..2", "meg3"])
def test_spice_number_garbled_raises(word):
    with pytest.raises(ValueError):
        procedure.spice_number(word)


COILS = """
* input match
xlc     rf_in   vss     vss    coil   l=4.5n   q=12
XLG     mid     gate    VSS    coil   L=10.5n  q=12
xls src vss vss coil l=400p q=12
xld     vdd     ld      vss    coil   l=3n
xbin    rf_in   mid  b0 b1 b2 vdd vss  bank_in
"""


@pytest.mark.parametrize("name, value", [("xlc", 4.5e-9), ("xlg", 10.5e-9), ("xls", 0.4e-9)])
def test_coil_value(name, value):
    assert procedure.coil_value(COILS, name) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("name", ["xlm", "xl", "xbin"])
def test_coil_value_missing_raises(name):
    with pytest.raises(ValueError, match="no coil"):
        procedure.coil_value(COILS, name)


@pytest.mark.parametrize("text", [
    "xlg mid gate vss coil l=ten q=12\n",
    "xlg mid gate coil l=10.5n q=12\n",
])
def test_coil_value_garbled_raises(text):
    with pytest.raises(ValueError):
        procedure.coil_value(text, "xlg")


def test_input_coils():
    assert procedure.input_coils(COILS) == {"xlc": (pytest.approx(4.5e-9), 12.0),
                                            "xlg": (pytest.approx(10.5e-9), 12.0)}


def test_coils_of_the_top_level():
    assert procedure.coil_value(TOP_TEXT, "xlc") > 0.0
    assert procedure.coil_value(TOP_TEXT, "xlg") > 0.0
    assert procedure.coil_quality(TOP_TEXT, "xlc") > 0.0
    assert procedure.coil_quality(TOP_TEXT, "xlg") > 0.0


@pytest.mark.parametrize("name, value", [("xlc", 12.0), ("xlg", 12.0), ("xls", 12.0)])
def test_coil_quality(name, value):
    assert procedure.coil_quality(COILS, name) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", [
    "xlg mid gate vss coil l=10.5n\n",
    "xlg mid gate vss coil l=10.5n q=twelve\n",
    "xlc rf_in vss vss coil l=4.5n q=12\n",
])
def test_coil_quality_missing_or_garbled_raises(text):
    with pytest.raises(ValueError):
        procedure.coil_quality(text, "xlg")


# ------------------------------------------------------------------------------
# Source-pull circuit
# ------------------------------------------------------------------------------

def card(text, prefix):
    lines = [line.split() for line in text.splitlines() if line.lower().startswith(prefix)]
    assert len(lines) == 1, f"{len(lines)} lines start with {prefix}"
    return lines[0]


def instances(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "x"]


def test_pull_circuit_of_the_top_level():
    pulled = procedure.pull_circuit(TOP_TEXT)

    # ports
    ports = card(TOP_TEXT, ".subckt")
    assert ports[:3] == [".subckt", "sahna_lna", "rf_in"]
    assert card(pulled, ".subckt") == [".subckt", "sahna_pull", "gate", "rf_in", "mid"] + ports[3:]
    assert card(pulled, ".ends") == [".ends", "sahna_pull"]

    # both input coils out, L_g's gate-end branch in its place on the gate
    gate_coil = card(TOP_TEXT, "xlg ")
    assert gate_coil[1:5] == ["mid", "gate", "vss", "coil"]
    assert card(pulled, "xlgend") == ["xlgend", "gate", "vss", "coil_end", gate_coil[5]]
    assert not re.search(r"(?im)^xl[cg]\s", pulled)
    assert card(pulled, "xcore") == card(TOP_TEXT, "xcore")

    # every other block in its own order
    expected = ["xlgend" if name == "xlg" else name for name in instances(TOP_TEXT) if name != "xlc"]
    assert instances(pulled) == expected
    before = [line for line in TOP_TEXT.splitlines() if not line.lower().startswith("xlc ")]
    after = pulled.splitlines()
    assert len(before) == len(after)
    changed = [old.split()[0] for old, new in zip(before, after) if old != new]
    assert changed == [".subckt", "xlg", ".ends"]


@pytest.mark.parametrize("text", [
    re.sub(r"(?im)^xlg\s.*$", "", TOP_TEXT),
    re.sub(r"(?im)^xlc\s.*\n", "", TOP_TEXT),
    re.sub(r"(?im)^(xlg\s+mid\s+)gate\b", r"\1gate_in", TOP_TEXT),
    re.sub(r"(?im)^(xlg\s+)mid(\s+)gate\b", r"\1gate\2mid", TOP_TEXT),
    re.sub(r"(?im)^(xlc\s+)rf_in\b", r"\1rf_x", TOP_TEXT),
    re.sub(r"(?im)^\.subckt\s+sahna_lna\s+rf_in\s+rf_out", ".subckt sahna_lna rf_out rf_in", TOP_TEXT),
    "",
], ids=["no_gate_coil", "no_shunt_coil", "other_far_end", "coil_reversed", "shunt_elsewhere",
        "other_ports", "empty"])
def test_pull_circuit_without_input_coils_raises(text):
    with pytest.raises(ValueError):
        procedure.pull_circuit(text)


# ------------------------------------------------------------------------------
# Decks and core currents
# ------------------------------------------------------------------------------

DRAWN = {"xlc": (4.5e-9, 12.0), "xlg": (10.5e-9, 11.0)}


def test_decks_write_every_table_the_analysis_reads():
    amplifier = procedure.amplifier_deck("")
    pull = procedure.pull_deck("", DRAWN)
    for code in procedure.CODES:
        assert f"wrdata amp_c{code}.txt nf_db" in amplifier
        assert f"wrdata bank_c{code}.txt " in pull
        for index in range(len(procedure.SOURCES)):
            assert f"wrdata pull_c{code}_s{index}.txt nf_db" in pull
    assert amplifier.count("alterparam code") == pull.count("alterparam code") == 8
    assert pull.count(f"wrdata {procedure.SHUNT_COIL_TABLE} ") == 1
    assert pull.count(f"wrdata {procedure.GATE_COIL_TABLE} ") == 1


def test_pull_deck_measures_the_drawn_coils_alone():
    pull = procedure.pull_deck("", DRAWN)
    assert card(pull, "xmlc") == ["xmlc", "lcport", "0", "0", "coil", "l=4.5e-09", "q=12"]
    assert card(pull, "xmlg") == ["xmlg", "lgmid", "lggate", "0", "coil", "l=1.05e-08", "q=11"]
    ports = {words[0]: words[1:] for words in (line.split() for line in pull.splitlines())
             if "portnum" in words}
    assert ports["vlc"][:2] == ["lcport", "0"] and ports["vlc"][ports["vlc"].index("portnum") + 1] == "5"
    assert ports["vlgmid"][0] == "lgmid" and ports["vlgmid"][ports["vlgmid"].index("portnum") + 1] == "6"
    assert ports["vlggate"][0] == "lggate" and ports["vlggate"][ports["vlggate"].index("portnum") + 1] == "7"
    assert "let y_re = real(y_5_5)" in pull
    assert "let y12_im = imag(y_6_7)" in pull and "let y21_re = real(y_7_6)" in pull

    # the coils come after the amplifier, so its devices keep their order
    names = [line.split()[0] for line in pull.splitlines() if line.split()]
    assert names.index("xdut") < names.index("xmlc") < names.index("xmlg")


def test_pull_deck_without_sources_measures_two_ports_only():
    pull = procedure.pull_deck("", DRAWN, sources=())
    assert "noise v(" not in pull
    assert pull.count("sp lin") == 8


CURRENTS = {code: 5.9 + 0.013 * code for code in range(8)}


def current_log(codes):
    lines = ["Circuit: * Sahna tuning", "Doing analysis at TEMP = 27.000000"]
    for code in codes:
        lines += [f"core_ma_{code} = {CURRENTS[code]:.10e}", "No. of Data Rows : 1101"]
    return "\n".join(lines) + "\n"


def test_core_currents_every_code():
    found = procedure.core_currents(current_log([3, 0, 1, 2, 7, 4, 6, 5]))
    assert sorted(found) == list(range(8))
    for code, value in CURRENTS.items():
        assert found[code] == pytest.approx(value, rel=1e-10)


@pytest.mark.parametrize("missing", [0, 5, 7])
def test_core_currents_missing_code_raises(missing):
    with pytest.raises(ValueError, match="missing"):
        procedure.core_currents(current_log([code for code in range(8) if code != missing]))


def test_core_currents_empty_log_raises():
    with pytest.raises(ValueError):
        procedure.core_currents("ngspice-45 done\n")


@pytest.mark.parametrize("code", [0, 3])
@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "0.000000e+00", "-5.9e+00"])
def test_core_currents_not_a_positive_number_raises(code, word):
    log = re.sub(rf"(?m)^core_ma_{code} = \S+", f"core_ma_{code} = {word}", current_log(range(8)))
    with pytest.raises(ValueError, match=f"code {code} is"):
        procedure.core_currents(log)


# ------------------------------------------------------------------------------
# Analysis on synthetic tables
# ------------------------------------------------------------------------------

L_C        = 4.5e-9
L_G        = 10.5e-9
F_STAR     = 2.0313e9     # between grid points of the amplifier sweep
NF_STAR    = 1.1          # dB
FMIN       = 1.25         # factor
RN         = 30.0         # ohm
C_IN       = 0.3e-12
C_MID      = 0.7e-12
CODE       = 3
AMPLIFIER  = np.linspace(1.8e9, 2.3e9, 251)
PULL       = np.linspace(procedure.PULL_START, procedure.PULL_STOP, procedure.PULL_POINTS)


def z_opt(f):
    # linear in f, so interpolation at f* is exact
    offset = (np.asarray(f) - 2.0e9) / 1e9
    return (42.0 - 4.0 * offset) + 1j * (95.0 - 20.0 * offset)


def shunt_coil(f, winding=2.0):
    # L_c from rf_in: winding with 2 ohm, and 0.15 pF to ground
    w = 2 * math.pi * np.asarray(f)
    return 1 / (winding + 1j * w * L_C) + 1j * w * 0.15e-12


def gate_coil(f, winding=3.0):
    # L_g as a pi: winding with 3 ohm and 0.1 pF across it, 0.12 pF at the
    # mid end and 0.25 pF at the gate end
    w = 2 * math.pi * np.asarray(f)
    series = 1 / (winding + 1j * w * L_G) + 1j * w * 0.1e-12
    return series, 1j * w * 0.12e-12, 1j * w * 0.25e-12


def c_equation(f):
    # X' of 50 ohm in parallel with L_c, X_Lg of L_g's series branch, then
    # C_m = 1/(w (X' + X_Lg - X_opt))
    w = 2 * math.pi * f
    shunt = 1 / (1 / 50.0 + shunt_coil(f))
    difference = shunt.imag + (1 / gate_coil(f)[0]).imag - z_opt(f).imag
    return 1.0 / (w * difference), difference


def c_drawn(f):
    # the same with ideal coils of the drawn values
    w = 2 * math.pi * f
    shunt = 50.0 * 1j * w * L_C / (50.0 + 1j * w * L_C)
    return 1.0 / (w * (shunt.imag + w * L_G - z_opt(f).imag))


def y_columns(y11, y12, y21, y22):
    columns = {}
    for name, values in (("y11", y11), ("y12", y12), ("y21", y21), ("y22", y22)):
        columns[f"{name}_re"], columns[f"{name}_im"] = values.real, values.imag
    return columns


def write_tables(folder, c_bank, pull=PULL, lossless=False):
    # amplifier NF, a parabola around F_STAR
    nf_db = NF_STAR + 2.0 * ((AMPLIFIER - F_STAR) / 1e9) ** 2
    write_table(folder / f"amp_c{CODE}.txt", {"frequency": AMPLIFIER, "nf_db": nf_db})

    # source-pull NF from the four noise parameters
    w = 2 * math.pi * pull
    y_opt = 1.0 / z_opt(pull)
    for index, (resistance, inductance) in enumerate(procedure.SOURCES):
        y_source = 1.0 / (resistance + 1j * (w * inductance - 1.0 / (w * 1e-6)))
        factor = FMIN + RN / y_source.real * np.abs(y_source - y_opt) ** 2
        write_table(folder / f"pull_c{CODE}_s{index}.txt",
                    {"frequency": pull, "nf_db": 10.0 * np.log10(factor)})

    # bank alone, a series capacitor with unequal shunt capacitors
    y11 = 1j * w * (c_bank + C_IN)
    y12, y22 = -1j * w * c_bank, 1j * w * (c_bank + C_MID)
    write_table(folder / f"bank_c{CODE}.txt", {"frequency": pull, **y_columns(y11, y12, y12, y22)})

    # coils alone, with or without their windings' loss
    windings = (0.0, 0.0) if lossless else (2.0, 3.0)
    y_shunt = shunt_coil(pull, windings[0])
    write_table(folder / procedure.SHUNT_COIL_TABLE,
                {"frequency": pull, "y_re": y_shunt.real, "y_im": y_shunt.imag})
    series, mid_end, gate_end = gate_coil(pull, windings[1])
    write_table(folder / procedure.GATE_COIL_TABLE,
                {"frequency": pull, **y_columns(series + mid_end, -series, -series, series + gate_end)})


def match_frequency(c_bank):
    # bisection on the exact source reactance minus X_opt
    def difference(f):
        w = 2 * math.pi * f
        return 1.0 / (w * c_equation(f)[0]) - 1.0 / (w * c_bank)

    low, high = PULL[0], PULL[-1]
    assert difference(low) * difference(high) < 0.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if difference(low) * difference(middle) <= 0.0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def test_noise_parameters_on_synthetic_pull(tmp_path):
    write_tables(tmp_path, 1e-12)
    frequency, r_opt, x_opt = procedure.noise_parameters(tmp_path, CODE)
    np.testing.assert_allclose(frequency, PULL, rtol=1e-10)
    np.testing.assert_allclose(r_opt, z_opt(PULL).real, rtol=1e-6)
    np.testing.assert_allclose(x_opt, z_opt(PULL).imag, rtol=1e-6)


@pytest.mark.parametrize("ratio, error_pct", [(0.9, -10.0), (1.1, 10.0), (1.0, 0.0)])
def test_analyse_known_answer(tmp_path, ratio, error_pct):
    c_m, difference = c_equation(F_STAR)
    c_bank = ratio * c_m
    write_tables(tmp_path, c_bank)
    result = procedure.analyse(tmp_path, CODE, L_C, L_G)

    assert list(result) == ["error_pct", "error_drawn_pct", "d_ohm", "d_drawn_ohm", "x_opt_ohm",
                            "r_opt_ohm", "shunt_r_ohm", "shunt_x_ohm", "gate_coil_x_ohm", "f_star_ghz",
                            "f_match_ghz", "nf_star_db", "c_bank_pf", "c_equation_pf",
                            "c_equation_drawn_pf", "f_match_full_ghz", "c_full_pf",
                            "error_network_pct", "error_offset_pct"]
    # the coils are interpolated linearly between the 10 MHz points, within 1e-5
    assert result["error_pct"] == pytest.approx(error_pct, abs=2e-3)
    assert result["error_drawn_pct"] == pytest.approx(100 * (c_bank / c_drawn(F_STAR) - 1), abs=1e-4)
    assert result["c_equation_drawn_pf"] == pytest.approx(c_drawn(F_STAR) * 1e12, rel=1e-6)
    shunt = 1 / (1 / 50.0 + shunt_coil(F_STAR))
    assert result["shunt_r_ohm"] == pytest.approx(shunt.real, rel=1e-5)
    assert result["shunt_x_ohm"] == pytest.approx(shunt.imag, rel=1e-5)
    assert result["gate_coil_x_ohm"] == pytest.approx((1 / gate_coil(F_STAR)[0]).imag, rel=1e-5)
    assert result["f_star_ghz"] == pytest.approx(F_STAR / 1e9, abs=1e-6)
    assert result["nf_star_db"] == pytest.approx(NF_STAR, abs=1e-6)
    assert result["x_opt_ohm"] == pytest.approx(z_opt(F_STAR).imag, rel=1e-6)
    assert result["r_opt_ohm"] == pytest.approx(z_opt(F_STAR).real, rel=1e-6)
    assert result["d_ohm"] == pytest.approx(difference, rel=2e-5)
    assert result["c_bank_pf"] == pytest.approx(c_bank * 1e12, rel=1e-6)
    assert result["c_equation_pf"] == pytest.approx(c_m * 1e12, rel=2e-5)
    assert result["f_match_ghz"] == pytest.approx(match_frequency(c_bank) / 1e9, abs=5e-4)


def test_analyse_match_frequency_follows_bank(tmp_path):
    # a smaller bank needs a higher frequency to bring the gate back to X_opt
    c_m, _ = c_equation(F_STAR)
    matches = []
    for ratio in (0.9, 1.1):
        write_tables(tmp_path, ratio * c_m)
        matches.append(procedure.analyse(tmp_path, CODE, L_C, L_G)["f_match_ghz"])
    assert matches[0] > F_STAR / 1e9 > matches[1]


def test_analyse_error_split(tmp_path):
    c_m, _ = c_equation(F_STAR)
    write_tables(tmp_path, 0.93 * c_m)
    result = procedure.analyse(tmp_path, CODE, L_C, L_G)
    # the shunt loads at mid and rf_in lower C_full below C_eq
    assert result["c_full_pf"] < result["c_equation_pf"]
    assert result["error_network_pct"] == pytest.approx(
        100 * (result["c_full_pf"] / result["c_equation_pf"] - 1), rel=1e-9)
    assert result["error_offset_pct"] == pytest.approx(
        100 * (result["c_bank_pf"] / result["c_full_pf"] - 1), rel=1e-9)
    split = (1 + result["error_network_pct"] / 100) * (1 + result["error_offset_pct"] / 100)
    assert split == pytest.approx(1 + result["error_pct"] / 100, rel=1e-9)


def test_analyse_error_split_lossless_closed_form(tmp_path):
    # lossless coils and bank: C_full and C_eq of the ladder in closed form,
    # with C_IN at rf_in and C_MID and L_g's 0.12 pF mid end at mid
    w = 2 * math.pi * F_STAR
    y_shunt = shunt_coil(F_STAR, winding=0.0)
    x_series = (1 / gate_coil(F_STAR, winding=0.0)[0]).imag
    x_opt = z_opt(F_STAR).imag
    c_full = series_capacitance(F_STAR, 1 / 50 + y_shunt + 1j * w * C_IN, C_MID + 0.12e-12, x_series, x_opt)
    c_eq = 1 / (w * ((1 / (1 / 50 + y_shunt)).imag + x_series - x_opt))

    write_tables(tmp_path, 0.93 * c_full, lossless=True)
    result = procedure.analyse(tmp_path, CODE, L_C, L_G)
    assert result["c_full_pf"] == pytest.approx(c_full * 1e12, rel=1e-4)
    assert result["c_equation_pf"] == pytest.approx(c_eq * 1e12, rel=1e-4)
    assert result["error_network_pct"] == pytest.approx(100 * (c_full / c_eq - 1), abs=0.01)
    assert result["error_offset_pct"] == pytest.approx(-7.0, abs=0.01)


def test_analyse_bank_at_c_full_matches_at_f_star(tmp_path):
    # a bank of exactly C_full has no offset, and its full-network match is f*
    c_m, _ = c_equation(F_STAR)
    write_tables(tmp_path, c_m)
    c_full = procedure.analyse(tmp_path, CODE, L_C, L_G)["c_full_pf"] * 1e-12
    write_tables(tmp_path, c_full)
    result = procedure.analyse(tmp_path, CODE, L_C, L_G)
    assert result["error_offset_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["f_match_full_ghz"] == pytest.approx(F_STAR / 1e9, abs=5e-4)
    assert abs(result["f_match_ghz"] - F_STAR / 1e9) > 5e-3


def test_analyse_missing_table_raises(tmp_path):
    write_tables(tmp_path, 1e-12)
    (tmp_path / f"pull_c{CODE}_s7.txt").unlink()
    with pytest.raises(TableError):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


@pytest.mark.parametrize("table", [procedure.SHUNT_COIL_TABLE, procedure.GATE_COIL_TABLE])
def test_analyse_missing_coil_table_raises(tmp_path, table):
    write_tables(tmp_path, 1e-12)
    (tmp_path / table).unlink()
    with pytest.raises(TableError, match="no such table"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_coil_tables_off_the_grid_or_lopsided_raise(tmp_path):
    write_tables(tmp_path, 1e-12)
    path = tmp_path / procedure.GATE_COIL_TABLE
    path.write_text(path.read_text().replace(f"{PULL[10]: .10e}", f"{PULL[10] + 1e6: .10e}"))
    with pytest.raises(ValueError, match="grid"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)

    write_tables(tmp_path, 1e-12)
    path = tmp_path / procedure.SHUNT_COIL_TABLE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="grid"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)

    write_tables(tmp_path, 1e-12)
    series, mid_end, gate_end = gate_coil(PULL)
    write_table(tmp_path / procedure.GATE_COIL_TABLE,
                {"frequency": PULL, **y_columns(series + mid_end, -series, -1.5 * series, series + gate_end)})
    with pytest.raises(ValueError, match="Y21"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_missing_bank_column_raises(tmp_path):
    write_tables(tmp_path, 1e-12)
    path = tmp_path / f"bank_c{CODE}.txt"
    path.write_text(path.read_text().replace("y21_im", "y31_im", 1))
    with pytest.raises(TableError):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_garbled_table_raises(tmp_path):
    write_tables(tmp_path, 1e-12)
    path = tmp_path / f"amp_c{CODE}.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e+09", "e+0x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_tables_on_other_grids_raise(tmp_path):
    write_tables(tmp_path, 1e-12)
    path = tmp_path / f"bank_c{CODE}.txt"
    path.write_text(path.read_text().replace(f"{PULL[10]: .10e}", f"{PULL[10] + 1e6: .10e}"))
    with pytest.raises(ValueError, match="grid"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)

    write_tables(tmp_path, 1e-12)
    path = tmp_path / f"pull_c{CODE}_s5.txt"
    path.write_text(path.read_text().replace(f"{PULL[10]: .10e}", f"{PULL[10] + 1e6: .10e}"))
    with pytest.raises(ValueError, match="grid"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_lowest_nf_at_sweep_edge_raises(tmp_path):
    write_tables(tmp_path, 1e-12)
    nf_db = 1.1 + (AMPLIFIER - AMPLIFIER[0]) / 1e9
    write_table(tmp_path / f"amp_c{CODE}.txt", {"frequency": AMPLIFIER, "nf_db": nf_db})
    with pytest.raises(ValueError, match="edge"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


# ------------------------------------------------------------------------------
# Tables cut short of f* or of a match
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pull", [PULL[PULL <= 2.0e9], PULL[PULL >= 2.1e9]])
def test_analyse_f_star_off_the_pull_grid_raises(tmp_path, pull):
    # every pull-grid table cut the same way, so they agree with each other
    write_tables(tmp_path, c_equation(F_STAR)[0], pull)
    with pytest.raises(ValueError, match=r"f\* = 2\.0313e\+09 Hz lies outside the source-pull grid"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_pull_grid_out_of_order_raises(tmp_path):
    pull = PULL.copy()
    pull[[20, 21]] = pull[[21, 20]]
    write_tables(tmp_path, c_equation(F_STAR)[0], pull)
    with pytest.raises(ValueError, match="do not rise"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_match_off_the_pull_grid_raises(tmp_path):
    # at 0.9 C_m the match lies near 2.087 GHz and the full match near 1.886 GHz
    write_tables(tmp_path, 0.9 * c_equation(F_STAR)[0], PULL[PULL <= 2.06e9])
    with pytest.raises(ValueError, match="does not cross"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)


def test_analyse_full_match_off_the_pull_grid_raises(tmp_path):
    # at C_m the match lies at f* and the full match near 1.865 GHz
    write_tables(tmp_path, c_equation(F_STAR)[0], PULL[PULL >= 1.9e9])
    with pytest.raises(ValueError, match="does not cross"):
        procedure.analyse(tmp_path, CODE, L_C, L_G)
