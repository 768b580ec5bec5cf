# ==============================================================================
# test_noise_figure.py  NF expressions of the benches on a resistor deck
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from sahna import procedure
from sahna.spice import run_deck

BAND = Path(__file__).resolve().parents[1] / "benches" / "band.sp"


def band_nf_line():
    lines = [line.strip() for line in BAND.read_text().splitlines() if "inoise_spectrum" in line]
    assert len(lines) == 1, f"{len(lines)} lines of band.sp take inoise_spectrum"
    return lines[0]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # The port source is noiseless, so the series resistor alone makes noise,
    # and F = 2 at 290 K. The circuit is set to 16.85 C because ngspice-45
    # takes a resistor's own temp= as 27 K hotter than given in its noise.
    folder = tmp_path_factory.mktemp("noise_figure")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "noise_figure.sp"
    deck.write_text("\n".join([
        "* NF of 50 ohm in series with a 50 ohm port",
        ".temp 16.85",
        "vin     in      0      dc 0 ac 1 portnum 1 z0 50",
        "rseries in      out    50",
        ".control",
        "noise v(out) vin lin 1 2.2e9 2.2e9",
        "setplot noise1",
        band_nf_line(),
        procedure.NF.format(r=50),
        "print nfdb",
        "print nf_db",
        ".endc",
        ".end",
        ""]))
    return {name: float(value) for name, value in re.findall(r"(?m)^(nfdb|nf_db) = (\S+)", run_deck(deck))}


@pytest.mark.parametrize("name", ["nfdb", "nf_db"])
def test_matched_resistor_at_290_k_is_3_db(figures, name):
    # nfdb as band.sp writes it, nf_db as the tuning decks write it
    assert figures[name] == pytest.approx(10 * math.log10(2), abs=1e-4)
