# ==============================================================================
# test_coupling.py  Deck and limits of the coil coupling sweep
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

from sahna.stability import PAIRS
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
