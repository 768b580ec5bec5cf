# ==============================================================================
# test_what_if.py  Tests of the design changes of the what-if runs
# ==============================================================================

import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

from sahna.spice import run_deck

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    # registered by name, since coil_tolerance imports what_if
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = sys.modules[name] = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


what_if = load("what_if")
tolerance = load("coil_tolerance")


def mim_area(line):
    words = dict(word.split("=") for word in line.split() if "=" in word)
    return (float(words["w"]) + 0.15) * (float(words["l"]) + 0.15)


def test_scale_mims_scales_capacitance_only():
    text = ("xc0a    mid     na0     sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3\n"
            "xsw0    na0     g0      nb0  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=8 nf=2\n")
    scaled = what_if.scale_mims(text, 1.046).splitlines()
    # the kit's capacitance goes with (w + 0.15)(l + 0.15)
    assert mim_area(scaled[0]) / (10.45 * 10.45) == pytest.approx(1.046, rel=1e-3)
    assert scaled[1] == text.splitlines()[1]
    assert math.isclose(mim_area(what_if.scale_mims(text, 0.5).splitlines()[0]) / (10.45 ** 2), 0.5,
                        rel_tol=1e-3)


@pytest.mark.parametrize("text, reason", [
    ("xsw0    na0     g0      nb0  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=8 nf=2\n", "no MIM"),
    ("xc0a    mid     na0     sky130_fd_pr__cap_mim_m3_1 w={wmim} l={wmim}\n", "plain w and l"),
    ("xc0a    mid     na0     sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3\n"
     "xc0b    mid     na0     sky130_fd_pr__cap_mim_m3_1 w=10.3 l={lmim}\n", "plain w and l"),
], ids=["no_mim", "parameter_sides", "one_parameter_side"])
def test_scale_mims_with_nothing_to_scale_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        what_if.scale_mims(text, 1.046)


def test_variant_that_changes_nothing_stops_before_the_runs(monkeypatch, tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "bank_in.sp").write_text(".subckt bank_in rf_in mid\n.ends bank_in\n")
    runs = []
    monkeypatch.setattr(what_if, "ROOT", tmp_path)
    monkeypatch.setattr(what_if, "run_copy", lambda name, *arguments: runs.append(name))
    monkeypatch.setattr(sys, "argv", ["what_if.py", "mim_scaled", "tuning", "tt"])
    with pytest.raises(SystemExit) as failure:
        what_if.main()
    assert str(failure.value.code) == "what_if: mim_scaled: no MIM to scale"
    assert runs == []


def test_short_routes():
    text = ("xlg     mid     gate                coil      l=9.5n   q=12\n"
            "xrmid   bank_mid mid    vss         route     len=60\n"
            "xrsrc   src     ls     vss          route     len=40 width=30\n")
    assert what_if.short_routes(text).splitlines() == [
        "xlg     mid     gate                coil      l=9.5n   q=12",
        "vrmid   bank_mid mid 0",
        "vrsrc   src ls 0"]


def test_short_routes_without_routes_fails():
    with pytest.raises(ValueError, match="no routes"):
        what_if.short_routes("xlg mid gate coil l=9.5n q=12\n")


# ------------------------------------------------------------------------------
# Coil models
# ------------------------------------------------------------------------------

COIL_MODEL = BENCHES.parent / "circuits" / "coil.sp"


def test_scale_coil_capacitance_scales_every_copy():
    text = COIL_MODEL.read_text()
    scaled = what_if.scale_coil_capacitance(text, 2.0)
    # 22.55 fF per nH at each end, in the end subcircuit and in the calibration; 20.67 fF across
    assert "22.55e-15" not in scaled and "20.67e-15" not in scaled
    assert scaled.count("4.51e-14") == text.count("22.55e-15") == 2
    assert scaled.count("4.134e-14") == text.count("20.67e-15") == 1
    assert what_if.scale_coil_capacitance(text, 1.0) == text.replace("22.55e-15", "2.255e-14").replace(
        "20.67e-15", "2.067e-14")


def test_scale_coil_capacitance_without_capacitance_fails():
    with pytest.raises(ValueError, match="no capacitance"):
        what_if.scale_coil_capacitance(what_if.CONSTANT_Q, 2.0)


def test_constant_q_coils():
    assert what_if.constant_q_coils(COIL_MODEL.read_text()) == what_if.CONSTANT_Q
    assert ".subckt coil a b sub l=1n q=12" in what_if.CONSTANT_Q
    with pytest.raises(ValueError, match="three-terminal"):
        what_if.constant_q_coils(".subckt coil a b l=1n q=12\n.ends coil\n")


def test_constant_q_coil_in_ngspice(tmp_path):
    # 2 nH at q 10: w0 L = 27.6460, R_p = 552.920, R_s = 1.38230, so
    # Z = j27.6460 || 552.920 + 1.38230 = 2.76115 + j27.5770, Q 9.98757
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (tmp_path / "coil.sp").write_text(what_if.CONSTANT_Q)
    deck = tmp_path / "deck.sp"
    deck.write_text("* constant-Q coil\n.include coil.sp\ni1 0 a dc 0 ac 1\nx1 a 0 0 coil l=2n q=10\n"
                    ".control\nac lin 1 2.2e9 2.2e9\nlet q = imag(v(a))/real(v(a))\nprint q\n.endc\n.end\n")
    log = run_deck(deck)
    assert float(re.search(r"(?m)^q = (\S+)", log)[1]) == pytest.approx(9.98757, rel=1e-5)


# ------------------------------------------------------------------------------
# Coil tolerance
# ------------------------------------------------------------------------------

ROWS = {"uncovered_mhz": ("max", 0.0), "overlap_min_mhz": ("min", 20.0), "centre_step_min_mhz": ("min", 5.0),
        "s21_centre_min_db": ("min", 10.0), "nf_max_db": ("max", 5.5), "s11_max_db": ("max", -6.0)}
GOOD = {"uncovered_mhz": "0", "overlap_min_mhz": "20", "centre_step_min_mhz": "5",
        "s21_centre_min_db": "10", "nf_max_db": "5.5", "s11_max_db": "-6", "code7_high_ghz": "2.9"}


def test_band_rows_of_the_limits():
    assert tolerance.band_rows("ss_hot") == ROWS
    assert tolerance.band_rows("ff_cold") == ROWS
    # nf_typ holds 4.5 dB at tt, tighter than the nf row's 5.5 dB
    assert tolerance.band_rows("tt")["nf_max_db"] == ("max", 4.5)


def test_failures_at_the_limits():
    assert tolerance.failures(GOOD, ROWS) == []
    assert tolerance.failures({**GOOD, "uncovered_mhz": "10", "s11_max_db": "-5.9"}, ROWS) == [
        "uncovered_mhz", "s11_max_db"]
    assert tolerance.failures({**GOOD, "overlap_min_mhz": "19.9"}, ROWS) == ["overlap_min_mhz"]


@pytest.mark.parametrize("values", [{**GOOD, "nf_max_db": "nan"}, {**GOOD, "nf_max_db": "none"},
                                    {k: v for k, v in GOOD.items() if k != "s21_centre_min_db"}])
def test_missing_figure_fails(values):
    assert tolerance.failures(values, ROWS) != []


BAD = {**GOOD, "uncovered_mhz": "470"}


@pytest.mark.parametrize("results, best", [
    ({0.5: GOOD, 2.0: BAD}, 0.5),
    ({2.0: BAD, 0.5: GOOD}, 0.5),
    ({0.5: BAD, 2.0: GOOD}, 2.0),
    ({2.0: GOOD, 0.5: BAD}, 2.0),
    ({0.5: GOOD, 1.0: GOOD, 2.0: {k: v for k, v in GOOD.items() if k != "s11_max_db"}}, 1.0),
    ({0.5: BAD, 2.0: BAD}, None),
    ({}, None),
])
def test_largest_passing(results, best):
    # each factor's figures at both corners
    results = {factor: {"ss_hot": values, "ff_cold": GOOD} for factor, values in results.items()}
    assert tolerance.largest_passing(results, {"ss_hot": ROWS, "ff_cold": ROWS}) == best


def test_largest_passing_needs_every_corner():
    results = {0.5: {"ss_hot": GOOD, "ff_cold": GOOD}, 2.0: {"ss_hot": GOOD}}
    assert tolerance.largest_passing(results, {"ss_hot": ROWS, "ff_cold": ROWS}) == 0.5
    results = {0.5: {"ss_hot": GOOD, "ff_cold": BAD}, 2.0: {"ss_hot": GOOD, "ff_cold": GOOD}}
    assert tolerance.largest_passing(results, {"ss_hot": ROWS, "ff_cold": ROWS}) == 2.0
