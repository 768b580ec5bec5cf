# ==============================================================================
# test_spice.py  Tests of the batch ngspice runner
# ==============================================================================

import re

import pytest

from sahna.spice import SpiceError, run_deck

DIVIDER = """* Resistor divider, 2 V into 1k over 3k
v1      in      0      dc 2
r1      in      out    1k
r2      out     0      3k
.control
op
{command}
.endc
.end
"""


def write_deck(folder, command="print v(out)"):
    deck = folder / "divider.sp"
    deck.write_text(DIVIDER.format(command=command))
    return deck


# ------------------------------------------------------------------------------
# Clean run
# ------------------------------------------------------------------------------

def test_divider_log(tmp_path):
    deck = write_deck(tmp_path)
    text = run_deck(deck)

    match = re.search(r"(?m)^v\(out\) = (\S+)", text)
    assert match, text
    assert float(match[1]) == pytest.approx(1.5, rel=1e-6)
    assert (tmp_path / "divider.log").read_text() == text


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("command", [
    "print v(nowhere)",
    "let gain = v(nowhere)",
    "wrdata divider.txt v(nowhere)",
    "alter r9 1k",
    "plotit v(out)",
    "print v(out) +",
], ids=["print_missing_vector", "let_missing_vector", "wrdata_missing_vector",
        "alter_missing_device", "unknown_command", "syntax"])
def test_error_in_control_block_raises(tmp_path, command):
    deck = write_deck(tmp_path, command)
    with pytest.raises(SpiceError, match="divider.sp"):
        run_deck(deck)
    assert (tmp_path / "divider.log").is_file()


def test_missing_deck_raises(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(tmp_path / "missing.sp")
    with pytest.raises(SpiceError):
        run_deck(tmp_path / "no_folder" / "missing.sp")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    deck = write_deck(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="did not run"):
        run_deck(deck)
