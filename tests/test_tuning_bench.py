# ==============================================================================
# test_tuning_bench.py  Tuning bench on stubbed decks
# ==============================================================================

import math

import pytest

from sahna.procedure import CODES
from bench_stubs import current_log, load_bench

bench = load_bench("tuning")


@pytest.fixture
def decks(monkeypatch, tmp_path):
    """Environment of a signoff run, with decks that write nothing."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = {}

    def run_decks(folder, header, netlist, given):
        seen.update({name: make("* common") for name, (_, make) in given.items()})
        seen["circuits"] = {name: circuit for name, (circuit, _) in given.items()}
        return {"amp": current_log(), "pull": current_log()}

    monkeypatch.setattr(bench, "run_decks", run_decks)
    return seen


def stub_analyse(monkeypatch, errors, drawn):
    def analyse(folder, code, l_c, l_g):
        return {"error_pct": errors.get(code, 1.0), "error_drawn_pct": drawn.get(code, -2.0),
                "f_star_ghz": 1.9 + 0.1 * code}

    monkeypatch.setattr(bench, "analyse", analyse)


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, drawn", [
    ({0: -20.0, 5: 12.0}, {2: 31.0, 6: -44.0}),
    ({0: 12.0, 5: -20.0}, {2: -44.0, 6: 31.0}),
])
def test_worst_magnitude_whichever_comes_first(monkeypatch, capsys, decks, errors, drawn):
    stub_analyse(monkeypatch, errors, drawn)
    bench.main()
    found = figures(capsys.readouterr().out)
    assert found["cm_error_max_pct"] == 20.0
    assert found["cm_error_drawn_max_pct"] == 44.0
    for code in CODES:
        assert found[f"code{code}_error_pct"] == errors.get(code, 1.0)
        assert found[f"code{code}_error_drawn_pct"] == drawn.get(code, -2.0)
        assert found[f"code{code}_core_ma_amp"] == pytest.approx(6.4 + 0.01 * code)


def test_decks_of_the_bench(monkeypatch, decks):
    stub_analyse(monkeypatch, {}, {})
    bench.main()
    assert "xlgend" in decks["circuits"]["pull"] and "sahna_pull" in decks["circuits"]["pull"]
    assert "sahna_lna" in decks["amp"]
    assert "xmlg    lgmid   lggate" in decks["pull"]
    assert "wrdata coil_lc.txt" in decks["pull"]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_table_fails(decks):
    with pytest.raises(SystemExit) as failure:
        bench.main()
    assert "code 0" in str(failure.value.code) and "no such table" in str(failure.value.code)


@pytest.mark.parametrize("errors, drawn", [({3: math.nan}, {}), ({}, {6: math.nan})])
def test_nan_fails(monkeypatch, capsys, decks, errors, drawn):
    stub_analyse(monkeypatch, errors, drawn)
    with pytest.raises(SystemExit) as failure:
        bench.main()
    assert "nan" in str(failure.value.code)
    assert "cm_error_max_pct" not in capsys.readouterr().out


def test_core_currents_of_other_samples_fail(monkeypatch, decks):
    stub_analyse(monkeypatch, {}, {})
    monkeypatch.setattr(bench, "run_decks", lambda *arguments: {"amp": current_log(6.4),
                                                                 "pull": current_log(6.5)})
    with pytest.raises(SystemExit) as failure:
        bench.main()
    assert "one sample" in str(failure.value.code)


@pytest.mark.parametrize("deck", ["amp", "pull"])
@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_core_current_not_finite_fails(monkeypatch, capsys, decks, deck, word):
    # code 3, because max() skips a nan that follows a number
    stub_analyse(monkeypatch, {}, {})
    logs = {"amp": current_log(), "pull": current_log()} | {deck: current_log(words={3: word})}
    monkeypatch.setattr(bench, "run_decks", lambda *arguments: logs)
    with pytest.raises(SystemExit) as failure:
        bench.main()
    assert str(failure.value.code) == f"tuning: core current of code 3 is {float(word)} mA"
    assert "cm_error_max_pct" not in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch, decks):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit):
        bench.main()
