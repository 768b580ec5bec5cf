# ==============================================================================
# test_coil.py  Tests of the spiral coil model and its Python mirror
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from sahna import coil
from sahna.spice import SpiceError, run_deck
from sahna.tables import read_table

ROOT   = Path(__file__).resolve().parents[1]
MODEL  = ROOT / "circuits" / "coil.sp"
TOP    = ROOT / "circuits" / "sahna_lna.sp"
F0     = 2.2e9
HIGH   = coil.RM5["high"]
DESIGN = coil.instances(TOP.read_text())

# Hand arithmetic, at w0 = 2 pi 2.2 GHz and q = 12. Per nH: C_e 22.55 fF, R_e
# 5.358 kohm x 9.92/L, C_x 20.67 fF, R_x 9.064 ohm x 9.92/L. A branch R - jXc
# has admittance (R + jXc)/(R^2 + Xc^2); G + jB is the sum of the across
# and end-a branches; a = B + 12 G, R = (sqrt(144 - 4a(aX^2 - X)) - 12)/(2a),
# and Q = (X/(R^2 + X^2) - B)/(G + R/(R^2 + X^2)).
#   9.92 nH: Xc_e 323.40, Xc_x 352.81, G 2.5873e-4, B 2.8437e-3, X 137.124,
#            a 5.9485e-3, R 2.1041
#   5.5 nH:  Xc_e 583.30, Xc_x 636.35, G 1.4345e-4, B 1.5767e-3, X 76.027,
#            a 3.2980e-3, R 4.7408
#   0.4 nH:  Xc_e 8020.3, Xc_x 8749.8, G 1.0433e-5, B 1.1467e-4, X 5.5292,
#            a 2.3986e-4, R 0.46015
# At 125 C, R x (1 + 3.5e-3 95 - 7.5e-7 95^2)/(1 - 3.5e-3 3 - 7.5e-7 3^2)
# = 1.32573/0.98949 = 1.33981; at the high corner, R x 0.03361/0.0285 = 1.17930.
KNOWN = {
    # L: (R at 27 C, Q at 125 C, Q at rm5 high, Q at 100 MHz ~ w L / R)
    9.92e-9: (2.1041, 10.881, 11.382, 2.954),
    5.5e-9:  (4.7408, 9.3019, 10.408, 0.7279),
    0.4e-9:  (0.46015, 8.9580, 10.177, 0.5462),
}


# ------------------------------------------------------------------------------
# Elements and winding
# ------------------------------------------------------------------------------

def test_elements_of_the_kit_spiral():
    # ind_05_220: 223.7 fF through 5.358 kohm per end, 205 fF through 9.064 ohm across
    e = coil.elements(9.92e-9)
    assert e.c_end == pytest.approx(223.7e-15, rel=1e-4, abs=0)
    assert e.r_end == pytest.approx(5358.0, rel=1e-12)
    assert e.c_across == pytest.approx(205.0e-15, rel=1e-3, abs=0)
    assert e.r_across == pytest.approx(9.064, rel=1e-12)


def test_elements_per_nh():
    # capacitance as L, resistance as 1/L: at 5.5 nH, 22.55 x 5.5 = 124.03 fF through
    # 5358 x 9.92/5.5 = 9663.9 ohm, and 20.67 x 5.5 = 113.69 fF through 16.348 ohm
    e = coil.elements(5.5e-9)
    assert e.c_end == pytest.approx(124.025e-15, rel=1e-9, abs=0)
    assert e.r_end == pytest.approx(5358.0 * 9.92 / 5.5, rel=1e-12)
    assert e.c_across == pytest.approx(113.685e-15, rel=1e-9, abs=0)
    assert e.r_across == pytest.approx(9.064 * 9.92 / 5.5, rel=1e-12)


@pytest.mark.parametrize("inductance", KNOWN)
def test_winding_known_answer(inductance):
    assert coil.winding(inductance, 12.0) == pytest.approx(KNOWN[inductance][0], rel=2e-4)


def test_winding_scales_with_temperature_and_rm5():
    r = coil.winding_typical(5.5e-9, 12.0)
    assert coil.winding(5.5e-9, 12.0, 27.0) == pytest.approx(r, rel=1e-12)
    assert coil.winding(5.5e-9, 12.0, 125.0) / r == pytest.approx(1.339808, rel=1e-6)
    # at the kit's own 30 C the factor is 1/0.98949325
    assert coil.winding(5.5e-9, 12.0, 30.0) / r == pytest.approx(1 / 0.98949325, rel=1e-9)
    assert coil.winding(5.5e-9, 12.0, rm5=HIGH) / r == pytest.approx(1.179298, rel=1e-6)
    assert coil.winding(5.5e-9, 12.0, 125.0, coil.RM5["low"]) / r == pytest.approx(
        1.339808 * 0.02339 / 0.0285, rel=1e-6)


# ------------------------------------------------------------------------------
# Impedance, admittance and Q
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inductance", KNOWN)
def test_quality_known_answers(inductance):
    _, hot, high, _ = KNOWN[inductance]
    assert coil.quality(F0, inductance, 12.0) == pytest.approx(12.0, rel=1e-9)
    assert coil.quality(F0, inductance, 12.0, temp=125.0) == pytest.approx(hot, rel=2e-4)
    assert coil.quality(F0, inductance, 12.0, rm5=HIGH) == pytest.approx(high, rel=2e-4)


@pytest.mark.parametrize("inductance", KNOWN)
def test_quality_at_100_mhz_known_answer(inductance):
    # the branches are open at 100 MHz, so Q is w L / R less 0.3% for 9.92 nH
    assert coil.quality(100e6, inductance, 12.0) == pytest.approx(KNOWN[inductance][3], rel=2e-3)


@pytest.mark.parametrize("name", DESIGN)
def test_design_quality_at_100_mhz(name):
    # as planned, each coil of the design below 1 at 100 MHz: a coil long
    # enough that the end branches set much of its loss at 2.2 GHz is not
    *_, inductance, q = DESIGN[name]
    assert coil.quality(100e6, inductance, q) < 1.0


def test_impedance_types():
    z = coil.impedance(F0, 5.5e-9, 12.0)
    assert isinstance(z, complex) and isinstance(coil.quality(F0, 5.5e-9, 12.0), float)
    f = np.array([1.7e9, 2.2e9, 2.7e9])
    assert coil.impedance(f, 5.5e-9, 12.0).shape == (3,)
    assert coil.impedance(f, 5.5e-9, 12.0)[1] == pytest.approx(z, rel=1e-12)


def test_admittance_against_the_one_port():
    # b grounded: Y11 is the one-port's admittance; the spiral is symmetric and reciprocal
    f = np.array([1e8, 2.2e9, 5e9])
    y = coil.admittance(f, 5.5e-9, 12.0, temp=125.0, rm5=HIGH)
    assert y.shape == (3, 2, 2)
    np.testing.assert_allclose(y[:, 0, 0], 1 / coil.impedance(f, 5.5e-9, 12.0, temp=125.0, rm5=HIGH),
                               rtol=1e-12)
    np.testing.assert_allclose(y[:, 0, 1], y[:, 1, 0], rtol=1e-15)
    np.testing.assert_allclose(y[:, 0, 0], y[:, 1, 1], rtol=1e-15)
    # Y11 + Y12 is one end branch alone: 124.0 fF in series with 9663.9 ohm
    e = coil.elements(5.5e-9)
    np.testing.assert_allclose(y[:, 0, 0] + y[:, 0, 1], 1 / (e.r_end + 1 / (2j * np.pi * f * e.c_end)),
                               rtol=1e-9)


# ------------------------------------------------------------------------------
# Self-resonance
# ------------------------------------------------------------------------------

def test_self_resonance_of_the_kit_spiral():
    # the end branches are mostly their 5.358 kohm there, so L resonates with
    # C_x: 1/(2 pi sqrt(9.92 nH 205.0 fF)) = 3.5289 GHz; the kit's ind_05_220 gives 3.53 GHz
    f = coil.self_resonance(9.92e-9, 12.0)
    assert f == pytest.approx(3.5289e9, rel=1e-4)
    assert f == pytest.approx(3.53e9, rel=1e-3)


def test_self_resonance_of_5_5_nh():
    # 1/(2 pi sqrt(5.5 nH 113.69 fF)) = 6.3648 GHz; the end branches add 0.23%
    assert coil.self_resonance(5.5e-9, 12.0) == pytest.approx(6.3795e9, rel=1e-4)
    assert coil.self_resonance(5.5e-9, 12.0) == pytest.approx(6.3648e9, rel=3e-3)


def test_no_self_resonance_of_0_4_nh():
    # the across branch is 8.27 fF in series with 224.8 ohm: above its corner
    # 1/(2 pi 1.859 ps) = 85.6 GHz it is a resistor, and X = w L = 215 ohm there
    # never meets the capacitive 1/(2 R_x) from across it
    assert coil.self_resonance(0.4e-9, 12.0) == math.inf


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inductance, q", [(0.0, 12.0), (-5e-9, 12.0), (math.nan, 12.0), (math.inf, 12.0),
                                           (5e-9, 0.0), (5e-9, -12.0), (5e-9, math.inf), (5e-9, math.nan)])
def test_garbled_coil_raises(inductance, q):
    with pytest.raises(ValueError):
        coil.quality(F0, inductance, q)


@pytest.mark.parametrize("f", [0.0, -1e9, math.nan, [1e9, math.inf], []])
def test_garbled_frequency_raises(f):
    with pytest.raises(ValueError):
        coil.impedance(f, 5e-9, 12.0)


@pytest.mark.parametrize("rm5, temp", [(0.0, 27.0), (-0.0285, 27.0), (math.nan, 27.0),
                                       (0.0285, math.nan), (0.0285, -300.0)])
def test_garbled_corner_raises(rm5, temp):
    with pytest.raises(ValueError):
        coil.admittance(F0, 5e-9, 12.0, temp=temp, rm5=rm5)


def test_q_limit_with_scaled_capacitance():
    # C_e and C_x twice as large at 9.5 nH: Xc_e 168.85 with R_e 5594.9, Xc_x
    # 184.21 with R_x 9.4647, G 4.5677e-4, B 5.4198e-3, X 131.319, so
    # (1 - 0.71172)/0.059983 = 4.806, against 19.743 at the kit's capacitance
    assert coil.q_limit(9.5e-9, 2.0) == pytest.approx(4.806, rel=1e-3)
    assert coil.q_limit(9.5e-9) == pytest.approx(19.743, rel=1e-4)


def test_unreachable_q_raises():
    # a X < 1 needs q < (1 - B X)/(G X) = (1 - 0.38994)/0.035478 = 17.195 at 9.92 nH
    assert coil.q_limit(9.92e-9) == pytest.approx(17.195, rel=1e-4)
    assert coil.winding(9.92e-9, 17.1) > 0.0
    with pytest.raises(ValueError, match="out of reach"):
        coil.winding(9.92e-9, 17.3)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_instances_of_a_netlist():
    text = ("* coil x1 a b c coil l=1n q=2\n"
            "xlc     rf_in   vss     vss         coil      l=5.0n   q=12\n"
            "xenda   a       sub     coil_end  l={l}\n"
            "XLD vdd ld vss coil q=10 L=3n\n")
    assert coil.instances(text) == {"xlc": ("rf_in", "vss", "vss", 5e-9, 12.0),
                                    "xld": ("vdd", "ld", "vss", 3e-9, 10.0)}


@pytest.mark.parametrize("line", ["xlg mid gate vss coil l=9.5n", "xlg mid gate coil l=9.5n q=12",
                                  "xlg mid gate vss coil l={lg} q=12", "xlg mid gate vss coil q=12"])
def test_garbled_coil_line_raises(line):
    with pytest.raises(ValueError):
        coil.instances(TOP.read_text().replace(re.search(r"(?m)^xlg .*$", TOP.read_text())[0], line))


def test_netlist_without_coils_raises():
    with pytest.raises(ValueError):
        coil.instances("r1 a b 1k\n")


# ------------------------------------------------------------------------------
# The SPICE model against its mirror
# ------------------------------------------------------------------------------

CORNERS = {"27_typ": (27.0, coil.RM5_TYPICAL), "125_typ": (125.0, coil.RM5_TYPICAL),
           "27_high": (27.0, HIGH), "125_high": (125.0, HIGH)}
COILS   = {**{name: (inductance, q) for name, (*_, inductance, q) in DESIGN.items()},
           "k9n92": (9.92e-9, 12.0), "k5n5": (5.5e-9, 12.0), "k0n4": (0.4e-9, 12.0)}


def spice_deck(folder, coils, control):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    lines = ["* coil model against its mirror", f".param rm5={coil.RM5_TYPICAL}", f".include {MODEL}"]
    for name, (inductance, q) in coils.items():
        lines += [f"i{name} 0 a{name} dc 0 ac 1", f"x{name} a{name} 0 0 coil l={inductance:.6g} q={q:.6g}"]
    deck = folder / "coil.sp"
    deck.write_text("\n".join(lines + [".control", *control, ".endc", ".end", ""]))
    return run_deck(deck)


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coil")
    control = []
    for corner, (temp, rm5) in CORNERS.items():
        control += [f"alterparam rm5 = {rm5}", "reset", f"set temp = {temp}", "ac lin 1 2.2e9 2.2e9"]
        control += [f"let q_{name}_{corner} = imag(v(a{name}))/real(v(a{name}))" for name in COILS]
        control += [f"print q_{name}_{corner}" for name in COILS]
    control += ["alterparam rm5 = 0.0285", "reset", "set temp = 27", "set wr_singlescale", "set wr_vecnames",
                "ac dec 1000 1e8 1e12", *[f"let x{name} = imag(v(a{name}))" for name in COILS],
                "wrdata sweep.txt " + " ".join(f"x{name}" for name in COILS)]
    log = spice_deck(folder, COILS, control)
    return dict(re.findall(r"(?m)^(q_\w+) = (\S+)", log)), read_table(folder / "sweep.txt")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", COILS)
def test_spice_quality_against_mirror(spice, name, corner):
    (temp, rm5), (inductance, q) = CORNERS[corner], COILS[name]
    assert float(spice[0][f"q_{name}_{corner}"]) == pytest.approx(
        coil.quality(F0, inductance, q, temp=temp, rm5=rm5), rel=1e-4)


@pytest.mark.parametrize("name", DESIGN)
def test_spice_design_quality_is_its_q(spice, name):
    assert float(spice[0][f"q_{name}_27_typ"]) == pytest.approx(DESIGN[name][4], rel=5e-3)


@pytest.mark.parametrize("name", COILS)
def test_spice_self_resonance_against_mirror(spice, name):
    f, x = np.array(spice[1]["frequency"]), np.array(spice[1][f"x{name}"])
    expected = coil.self_resonance(*COILS[name])
    below = np.flatnonzero(x <= 0.0)
    if not math.isfinite(expected):
        assert below.size == 0
        return
    # linear between the grid points on either side of the crossing
    i = below[0]
    crossing = f[i - 1] + (f[i] - f[i - 1]) * x[i - 1] / (x[i - 1] - x[i])
    assert crossing == pytest.approx(expected, rel=2e-4)


def test_spice_unreachable_q_stops(tmp_path):
    # at 40 nH, 2.2 GHz lies above the self-resonance and the discriminant is
    # negative: ngspice stops on the square root
    with pytest.raises(SpiceError):
        spice_deck(tmp_path, {"long": (40e-9, 12.0)}, ["ac lin 1 2.2e9 2.2e9"])


def test_spice_unreachable_q_with_real_root_stops(tmp_path):
    # q 18 > 17.195 at 9.92 nH: a X = 1.0045, so the root would be -0.217 ohm
    with pytest.raises(SpiceError):
        spice_deck(tmp_path, {"over": (9.92e-9, 18.0)}, ["ac lin 1 2.2e9 2.2e9"])
