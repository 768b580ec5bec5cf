# ==============================================================================
# test_what_if.py  Tests of the design changes of the what-if runs
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "what_if.py"
spec = importlib.util.spec_from_file_location("what_if", SCRIPT)
what_if = importlib.util.module_from_spec(spec)
spec.loader.exec_module(what_if)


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
