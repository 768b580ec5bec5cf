# ==============================================================================
# test_report.py  Environment readers of the command benches
# ==============================================================================

from pathlib import Path

import pytest

from sahna.report import environment_number, run_folder, simulation_files


class Failed(Exception):
    pass


def fail(message):
    raise Failed(message)


def test_environment_number_reads_the_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NF_LIMIT_DB", "4.5")
    assert environment_number("SIGNOFF_NF_LIMIT_DB", fail) == 4.5


@pytest.mark.parametrize("text, message", [("", "not set"), ("four", "not a number"),
                                           ("nan", "not finite"), ("inf", "not finite")])
def test_environment_number_rejects_bad_values(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_NF_LIMIT_DB", text)
    with pytest.raises(Failed, match=message):
        environment_number("SIGNOFF_NF_LIMIT_DB", fail)


def test_environment_number_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NF_LIMIT_DB", raising=False)
    with pytest.raises(Failed, match="not set"):
        environment_number("SIGNOFF_NF_LIMIT_DB", fail)


def test_simulation_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "models.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert simulation_files(fail) == ("models.spice", "cells.spice")


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_simulation_files_missing(monkeypatch, missing):
    monkeypatch.setenv("SIGNOFF_HEADER", "models.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.delenv(missing)
    with pytest.raises(Failed, match="must name"):
        simulation_files(fail)


def test_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder(fail) == Path(tmp_path)


@pytest.mark.parametrize("text", [None, ""])
def test_run_folder_missing(monkeypatch, text):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if text is not None:
        monkeypatch.setenv("SIGNOFF_DIR", text)
    with pytest.raises(Failed, match="SIGNOFF_DIR is not set"):
        run_folder(fail)
