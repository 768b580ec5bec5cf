# ==============================================================================
# test_model_bench.py  Model bench on stubbed decks
# ==============================================================================

import pytest

from bench_stubs import current_log, load_bench

bench = load_bench("model")


@pytest.fixture
def environment(monkeypatch, tmp_path):
    """Environment of a signoff run at tt, with no tables in its folder."""
    settings = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                "SIGNOFF_NF_LIMIT_DB": 4.5, "SIGNOFF_TEMP": 27, "SIGNOFF_DIR": tmp_path}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))


def run_with(monkeypatch, logs):
    monkeypatch.setattr(bench, "run_decks", lambda *arguments: logs)
    with pytest.raises(SystemExit) as failure:
        bench.main()
    return str(failure.value.code)


# ------------------------------------------------------------------------------
# Same sample in both decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["band", "pull"])
@pytest.mark.parametrize("word", ["nan", "-nan", "inf"])
def test_core_current_not_finite_fails(monkeypatch, environment, deck, word):
    # code 3, because max() skips a nan that follows a number
    logs = {"band": current_log(), "pull": current_log()} | {deck: current_log(words={3: word})}
    assert run_with(monkeypatch, logs) == f"model: core current of code 3 is {float(word)} mA"


@pytest.mark.parametrize("band, pull, percent", [(6.4, 6.5, "1.562"), (6.5, 6.4, "1.538")])
def test_core_currents_of_other_samples_fail(monkeypatch, environment, band, pull, percent):
    # the spread is taken on the band deck's current, largest at code 0
    message = run_with(monkeypatch, {"band": current_log(band), "pull": current_log(pull)})
    assert message == (f"model: core currents of the two decks differ by {percent}%, "
                       "so they do not simulate one sample")


def test_same_sample_goes_on_to_the_tables(monkeypatch, environment):
    assert "no such table" in run_with(monkeypatch, {"band": current_log(), "pull": current_log()})
