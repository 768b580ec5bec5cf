# ==============================================================================
# test_coupling.py  Deck and limits of the coil coupling sweep
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

from sahna.stability import PAIRS, StabilitySummary
from sahna.tables import TableError
from test_stability import two_port, write_table

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "coupling.py"
spec = importlib.util.spec_from_file_location("coupling", SCRIPT)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_sweeps():
    deck = coupling.deck("* common")
    tables = re.findall(r"(?m)^wrdata (\S+) ", deck)
    assert len(tables) == len(set(tables)) == 8 * (1 + 3 * 2 * coupling.STEPS)
    assert deck.count("\nreset\n") == 8
    assert "alter kcd k = -0.07" in deck
    assert "alter kgd k = 0.1" in deck
    assert "wrdata cpl_c5_kgc_minus3.txt s11_re s11_im" in deck
    assert "let s21_im = imag(s_2_1)" in deck
    for pair, (first, second) in PAIRS.items():
        assert re.search(rf"(?m)^{pair}\s+l\.xdut\.{first}\.lcoil\s+l\.xdut\.{second}\.lcoil\s+0$", deck)
        assert deck.count(f"alter {pair} k = 0\n") == 8


def test_deck_tables_carry_their_coefficients():
    # each table's name must follow from the code and the coupling in force when it is written
    control = coupling.deck("* common").split("\n.control\n")[1].splitlines()
    code, applied, written = None, {pair: 0.0 for pair in PAIRS}, []
    for line in control:
        if match := re.fullmatch(r"alterparam code = (\d+)", line):
            code = int(match[1])
        elif match := re.fullmatch(r"alter (\w+) k = (\S+)", line):
            applied[match[1]] = float(match[2])
        elif line.startswith("wrdata "):
            coupled = [(pair, value) for pair, value in applied.items() if value != 0.0]
            if not coupled:
                expected = coupling.table(code)
            else:
                (pair, value), = coupled
                step = round(abs(value) / 0.01)
                assert abs(value) == pytest.approx(0.01 * step, abs=1e-12)
                expected = coupling.table(code, pair, "plus" if value > 0 else "minus", step)
            assert line.split()[1] == expected
            written.append(expected)
    assert len(written) == len(set(written)) == 8 * (1 + 3 * 2 * coupling.STEPS)
    assert written[0] == "cpl_c0.txt" and written[-1] == "cpl_c7_kgc_minus10.txt"


def test_coefficients():
    assert coupling.coefficient("plus", 3) == 0.03
    assert coupling.coefficient("minus", 7) == -0.07


# ------------------------------------------------------------------------------
# Limits from tables
# ------------------------------------------------------------------------------

def write_sweep_tables(folder, failing):
    """Reflection 0.1 everywhere; a K dip at code 0 for the steps in failing."""
    for code in range(8):
        write_table(folder / coupling.table(code), *two_port())
        for pair in PAIRS:
            for sign in coupling.SIGNS:
                for step in range(1, coupling.STEPS + 1):
                    dip = 30 if code == 0 and step in failing.get((pair, sign), ()) else None
                    sweep = two_port(k_dip_at=dip, reflection=0.1)
                    write_table(folder / coupling.table(code, pair, sign, step), *sweep)


def test_limits_known(tmp_path):
    write_sweep_tables(tmp_path, {("kcd", "minus"): range(2, 11), ("kgd", "plus"): (5, 9)})
    results = coupling.limits(tmp_path)
    limit, failing, summaries = results["kcd", "minus"]
    assert limit == 0.01
    assert failing.k_min == pytest.approx(0.5125, abs=1e-9)
    assert failing.k_min_code == 0
    assert results["kgd", "plus"][0] == 0.04
    assert results["kgd", "minus"][:2] == (0.1, None)
    assert results["kgc", "plus"][:2] == (0.1, None)
    assert summaries[0.01].k_min == pytest.approx(1.0376 / 0.5, abs=1e-9)


def test_limits_missing_table(tmp_path):
    write_sweep_tables(tmp_path, {})
    (tmp_path / coupling.table(6, "kgc", "plus", 4)).unlink()
    with pytest.raises(TableError, match="cpl_c6_kgc_plus4.txt"):
        coupling.limits(tmp_path)


def test_limits_coupling_not_applied(tmp_path):
    write_sweep_tables(tmp_path, {})
    write_table(tmp_path / coupling.table(2, "kgd", "minus", 1), *two_port())
    with pytest.raises(ValueError, match="cpl_c2_kgd_minus1.txt"):
        coupling.limits(tmp_path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def summary(k_min, delta_max=0.5):
    return StabilitySummary(k_min, 3, 2.4e9, delta_max, 5, 1.9e9)


def step_summaries(base, order=sorted):
    """Steps 1 to 10 with K falling by 0.1 a step from base, inserted in the given order."""
    return {round(0.01 * step, 6): summary(base - 0.1 * step, 0.01 * step)
            for step in order(range(1, coupling.STEPS + 1))}


def test_pair_limit_is_the_smaller_sign():
    results = {("kgd", "plus"): (0.04,), ("kgd", "minus"): (0.1,),
               ("kcd", "plus"): (0.1,), ("kcd", "minus"): (0.01,),
               ("kgc", "plus"): (0.07,), ("kgc", "minus"): (0.07,)}
    assert coupling.pair_limits(results) == {"kgd": 0.04, "kcd": 0.01, "kgc": 0.07}


@pytest.mark.parametrize("order", [sorted, reversed])
def test_step_lines_named_by_coefficient(order):
    figures = dict(coupling.step_lines("kcd", "minus", step_summaries(2.0, order)))
    assert len(figures) == 2 * coupling.STEPS
    for step in range(1, coupling.STEPS + 1):
        assert figures[f"kcd_minus{step}_k_min"] == pytest.approx(2.0 - 0.1 * step, abs=1e-12)
        assert figures[f"kcd_minus{step}_delta_max"] == pytest.approx(0.01 * step, abs=1e-12)


def test_step_lines_off_step_raises():
    with pytest.raises(ValueError, match="0.015"):
        coupling.step_lines("kgd", "plus", {0.01: summary(2.0), 0.015: summary(1.9)})


def test_figure_lines_known(tmp_path):
    write_sweep_tables(tmp_path, {("kcd", "minus"): range(2, 11), ("kgd", "plus"): (5, 9)})
    figures = dict(coupling.figure_lines(coupling.limits(tmp_path)))
    assert figures["bound"] == pytest.approx(0.1)
    assert (figures["kgd_limit"], figures["kcd_limit"], figures["kgc_limit"]) == (0.04, 0.01, 0.1)
    assert figures["kcd_minus_fail_k"] == pytest.approx(0.5125, abs=1e-9)
    assert figures["kgd_plus5_k_min"] == figures["kgd_plus9_k_min"] == pytest.approx(0.5125, abs=1e-9)
    assert figures["kgd_plus4_k_min"] == figures["kgd_plus6_k_min"] == pytest.approx(1.0376 / 0.5, abs=1e-9)
