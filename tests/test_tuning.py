# ==============================================================================
# test_tuning.py  Tests of the input-match tuning arithmetic
# ==============================================================================

import math

import numpy as np
import pytest

from sahna import tuning
from pi_network import series_capacitance

L_C   = 3.6e-9
L_G   = 7.0e-9
X_OPT = 67.0
F0    = 2.2e9


# ------------------------------------------------------------------------------
# Shunt section and C_m equation
# ------------------------------------------------------------------------------

def test_shunt_section_known_answer():
    # w = 1.382301e10 rad/s, w L_c = 49.7628, Q = 50/49.7628 = 1.004766, R' = 50/(1 + Q^2) = 24.8811, X' = R' Q = 24.99972
    resistance, reactance = tuning.shunt_section(F0, L_C)
    assert resistance == pytest.approx(24.8811, rel=1e-5)
    assert reactance == pytest.approx(24.99972, rel=1e-5)


def test_shunt_section_is_parallel_combination():
    f = np.linspace(1.7e9, 2.7e9, 11)
    coil = 1j * 2 * math.pi * f * L_C
    expected = 50.0 * coil / (50.0 + coil)
    resistance, reactance = tuning.shunt_section(f, L_C)
    np.testing.assert_allclose(resistance, expected.real, rtol=1e-12)
    np.testing.assert_allclose(reactance, expected.imag, rtol=1e-12)


def test_cm_equation_known_answer():
    # X' = 24.99972, w L_g = 1.382301e10 * 7e-9 = 96.76105, D = 24.99972 + 96.76105 - 67 = 54.76077, C_m = 1/(1.382301e10 * 54.76077) = 1.321076 pF
    c_m, difference = tuning.cm_equation(F0, L_C, L_G, X_OPT)
    assert difference == pytest.approx(54.76077, rel=1e-6)
    assert c_m == pytest.approx(1.321076e-12, rel=1e-6, abs=0)


def test_cm_equation_puts_x_opt_at_gate():
    f = np.linspace(1.7e9, 2.7e9, 6)
    x_opt = np.linspace(80.0, 40.0, 6)
    c_m, _ = tuning.cm_equation(f, L_C, L_G, x_opt)
    omega = 2 * math.pi * f
    _, reactance = tuning.shunt_section(f, L_C)
    gate = reactance + omega * L_G - 1.0 / (omega * c_m)
    np.testing.assert_allclose(gate, x_opt, rtol=1e-12)


def test_cm_equation_without_positive_solution_raises():
    with pytest.raises(ValueError, match="no positive C_m"):
        tuning.cm_equation(F0, L_C, L_G, 200.0)
    _, reactance = tuning.shunt_section(F0, L_C)
    with pytest.raises(ValueError):
        tuning.cm_equation(F0, L_C, L_G, reactance + 2 * math.pi * F0 * L_G)


@pytest.mark.parametrize("arguments", [
    (math.nan, L_C, L_G, X_OPT),
    (F0, math.nan, L_G, X_OPT),
    (F0, L_C, L_G, math.inf),
    (-F0, L_C, L_G, X_OPT),
    (F0, 0.0, L_G, X_OPT),
    ([1.7e9, 2.2e9], L_C, L_G, [60.0, 61.0, 62.0]),
])
def test_cm_equation_garbled_input_raises(arguments):
    with pytest.raises(ValueError):
        tuning.cm_equation(*arguments)


# ------------------------------------------------------------------------------
# Measured coils
# ------------------------------------------------------------------------------

def _two_port(y_series, y_first=0.0, y_second=0.0):
    """Y of a pi: series admittance between the ports, a shunt at each."""
    y_series, y_first, y_second = np.broadcast_arrays(np.asarray(y_series, dtype=complex), y_first, y_second)
    return np.stack([np.stack([y_series + y_first, -y_series], axis=-1),
                     np.stack([-y_series, y_series + y_second], axis=-1)], axis=-2)


def _spiral(f, inductance, c_first=0.2e-12, c_second=0.2e-12):
    """A lumped spiral: 4 ohm in the winding, 0.2 pF across it, an end capacitor each side."""
    omega = 2 * math.pi * np.asarray(f)
    y_series = 1 / (4.0 + 1j * omega * inductance) + 1j * omega * 0.2e-12
    return _two_port(y_series, 1 / (30.0 + 1 / (1j * omega * c_first)), 1 / (30.0 + 1 / (1j * omega * c_second)))


def test_coil_branches_known_answer():
    # unequal ends, so a swap of the two shows
    omega = 2 * math.pi * F0
    z_series, y_first, y_second = tuning.coil_branches(_spiral(F0, L_G, 0.1e-12, 0.3e-12))
    assert z_series == pytest.approx(1 / (1 / (4.0 + 1j * omega * L_G) + 1j * omega * 0.2e-12), rel=1e-12)
    assert y_first == pytest.approx(1 / (30.0 + 1 / (1j * omega * 0.1e-12)), rel=1e-12)
    assert y_second == pytest.approx(1 / (30.0 + 1 / (1j * omega * 0.3e-12)), rel=1e-12)


def test_coil_branches_on_a_grid():
    f = np.linspace(1.7e9, 2.7e9, 5)
    z_series, y_first, y_second = tuning.coil_branches(_two_port(1 / (2.0 + 1j * 2 * math.pi * f * L_G)))
    np.testing.assert_allclose(z_series, 2.0 + 1j * 2 * math.pi * f * L_G, rtol=1e-12)
    np.testing.assert_allclose(y_first, 0.0, atol=1e-15)
    np.testing.assert_allclose(y_second, 0.0, atol=1e-15)


def test_coil_branches_garbled_input_raises():
    y = _spiral(F0, L_G)
    lopsided = y.copy()
    lopsided[1, 0] *= 1.1
    with pytest.raises(ValueError, match="Y21"):
        tuning.coil_branches(lopsided)
    garbled = y.copy()
    garbled[0, 0] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        tuning.coil_branches(garbled)
    with pytest.raises(ValueError, match="2 x 2"):
        tuning.coil_branches(np.ones((3, 2)))
    with pytest.raises(ValueError, match="series branch"):
        tuning.coil_branches(np.zeros((2, 2)))


def test_measured_shunt_section_known_answer():
    # 1/50 - j/50 S gives 25 + j25 ohm
    resistance, reactance = tuning.measured_shunt_section(-0.02j)
    assert resistance == pytest.approx(25.0, rel=1e-12)
    assert reactance == pytest.approx(25.0, rel=1e-12)


def test_measured_shunt_section_of_an_ideal_coil_is_the_drawn_one():
    f = np.linspace(1.7e9, 2.7e9, 11)
    found = tuning.measured_shunt_section(1 / _ideal(f, L_C))
    np.testing.assert_allclose(found, tuning.shunt_section(f, L_C), rtol=1e-12)


def test_measured_cm_equation_known_answer():
    # R' + jX' = 25 + j25, X_Lg = 100 (its 3 ohm left out), D = 25 + 100 - 60 = 65,
    # C_m = 1/(1.382301e10 * 65) = 1.112972 pF
    c_m, difference = tuning.measured_cm_equation(F0, -0.02j, 3.0 + 100.0j, 60.0)
    assert difference == pytest.approx(65.0, rel=1e-12)
    assert c_m == pytest.approx(1.112972e-12, rel=1e-6, abs=0)


def test_measured_cm_equation_of_ideal_coils_is_the_drawn_one():
    f = np.linspace(1.7e9, 2.7e9, 6)
    x_opt = np.linspace(80.0, 40.0, 6)
    found = tuning.measured_cm_equation(f, 1 / _ideal(f, L_C), _ideal(f, L_G), x_opt)
    np.testing.assert_allclose(found, tuning.cm_equation(f, L_C, L_G, x_opt), rtol=1e-12)


def test_measured_cm_equation_follows_the_spiral():
    # the winding's capacitance raises the series reactance above w L_g, so
    # D rises and C_m falls
    z_series, _, _ = tuning.coil_branches(_spiral(F0, L_G))
    assert z_series.imag > 2 * math.pi * F0 * L_G * 1.05
    measured, _ = tuning.measured_cm_equation(F0, 1 / _ideal(F0, L_C), z_series, X_OPT)
    drawn, _ = tuning.cm_equation(F0, L_C, L_G, X_OPT)
    assert measured < drawn


@pytest.mark.parametrize("arguments", [
    (F0, -0.02j, 3.0 + 100.0j, 200.0),
    (F0, complex(math.nan, 0.0), 3.0 + 100.0j, 60.0),
    (F0, -0.02j, complex(3.0, math.inf), 60.0),
    (-F0, -0.02j, 3.0 + 100.0j, 60.0),
    ([1.7e9, 2.2e9], [-0.02j] * 3, [100j] * 2, [60.0, 61.0]),
    (F0, -0.02j, 3.0 + 100.0j, 60.0, 0.0),
])
def test_measured_cm_equation_garbled_input_raises(arguments):
    with pytest.raises(ValueError):
        tuning.measured_cm_equation(*arguments)


# ------------------------------------------------------------------------------
# Lowest-NF frequency
# ------------------------------------------------------------------------------

STEP = 10e6


def _parabola(f, f_true, nf_true=1.4, curvature=2e-18):
    return nf_true + curvature * (f - f_true) ** 2


@pytest.mark.parametrize("offset", [0.37, -0.37, 0.5, -0.12])
def test_refine_minimum_between_grid_points(offset):
    f = 2.1e9 + STEP * np.arange(21)
    f_true = 2.2e9 + offset * STEP
    f_star, nf_star = tuning.refine_minimum(f, _parabola(f, f_true))
    assert abs(f_star - f_true) < 1e-3 * STEP
    assert nf_star == pytest.approx(1.4, abs=1e-9)


def test_refine_minimum_unequal_spacing():
    f = np.array([2.10e9, 2.15e9, 2.17e9, 2.20e9, 2.21e9, 2.26e9, 2.30e9])
    f_true = 2.2063e9
    f_star, nf_star = tuning.refine_minimum(f, _parabola(f, f_true))
    assert abs(f_star - f_true) < 1e-3 * 10e6
    assert nf_star == pytest.approx(1.4, abs=1e-9)


@pytest.mark.parametrize("f_true", [2.05e9, 2.1e9, 2.3e9, 2.4e9])
def test_refine_minimum_at_edge_raises(f_true):
    f = 2.1e9 + STEP * np.arange(21)
    with pytest.raises(ValueError, match="edge"):
        tuning.refine_minimum(f, _parabola(f, f_true))


@pytest.mark.parametrize("f, nf_db", [
    ([2.1e9, 2.2e9], [1.5, 1.4]),
    ([2.1e9, 2.2e9, 2.3e9, 2.4e9], [1.5, 1.4, 1.45]),
    ([2.1e9, 2.3e9, 2.2e9, 2.4e9], [1.5, 1.4, 1.45, 1.6]),
    ([2.1e9, 2.2e9, 2.2e9, 2.4e9], [1.5, 1.4, 1.45, 1.6]),
    ([2.1e9, 2.2e9, 2.3e9, 2.4e9], [1.5, math.nan, 1.45, 1.6]),
    ([2.1e9, math.inf, 2.3e9, 2.4e9], [1.5, 1.4, 1.45, 1.6]),
    ([], []),
])
def test_refine_minimum_garbled_input_raises(f, nf_db):
    with pytest.raises(ValueError):
        tuning.refine_minimum(f, nf_db)


# ------------------------------------------------------------------------------
# Bank two-port
# ------------------------------------------------------------------------------

BAND = np.linspace(1.7e9, 2.7e9, 5)


def _pi_network(f, c_series, c_in, c_mid):
    omega = 2 * math.pi * np.asarray(f)
    y11 = 1j * omega * (c_in + c_series)
    y12 = -1j * omega * c_series
    y22 = 1j * omega * (c_mid + c_series)
    return y11, y12, np.array(y12), y22


def test_bank_series_capacitor():
    c_bank, c_in, c_mid = tuning.bank_two_port(BAND, *_pi_network(BAND, 1.32e-12, 0.0, 0.0))
    np.testing.assert_allclose(c_bank, 1.32e-12, rtol=1e-12)
    np.testing.assert_allclose(c_in, 0.0, atol=1e-27)
    np.testing.assert_allclose(c_mid, 0.0, atol=1e-27)


def test_bank_pi_network_unequal_shunts():
    c_bank, c_in, c_mid = tuning.bank_two_port(BAND, *_pi_network(BAND, 1.5e-12, 0.3e-12, 0.1e-12))
    np.testing.assert_allclose(c_bank, 1.5e-12, rtol=1e-12)
    np.testing.assert_allclose(c_in, 0.3e-12, rtol=1e-9)
    np.testing.assert_allclose(c_mid, 0.1e-12, rtol=1e-9)


def test_bank_scalar_frequency():
    c_bank, c_in, c_mid = tuning.bank_two_port(F0, *_pi_network(F0, 0.8e-12, 0.05e-12, 0.2e-12))
    assert isinstance(c_bank, float)
    assert c_bank == pytest.approx(0.8e-12, rel=1e-12, abs=0)
    assert c_in == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert c_mid == pytest.approx(0.2e-12, rel=1e-9, abs=0)


def test_bank_non_reciprocal_raises():
    y11, y12, _, y22 = _pi_network(BAND, 1.5e-12, 0.3e-12, 0.1e-12)
    with pytest.raises(ValueError, match="Y21"):
        tuning.bank_two_port(BAND, y11, y12, y11, y22)


def test_bank_garbled_input_raises():
    y11, y12, y21, y22 = _pi_network(BAND, 1.5e-12, 0.3e-12, 0.1e-12)
    garbled = y11.copy()
    garbled[2] = complex(math.nan, 0.0)
    with pytest.raises(ValueError):
        tuning.bank_two_port(BAND, garbled, y12, y21, y22)
    with pytest.raises(ValueError):
        tuning.bank_two_port(BAND, y11[:-1], y12[:-1], y21[:-1], y22[:-1])
    with pytest.raises(ValueError):
        tuning.bank_two_port(-BAND, y11, y12, y21, y22)


# ------------------------------------------------------------------------------
# Errors against the C_m equation
# ------------------------------------------------------------------------------

def test_cm_error_pct_sign_and_order():
    assert tuning.cm_error_pct(1.1e-12, 1.0e-12) == pytest.approx(10.0, rel=1e-12)
    assert tuning.cm_error_pct(0.9e-12, 1.0e-12) == pytest.approx(-10.0, rel=1e-12)
    assert tuning.cm_error_pct(1.0e-12, 1.25e-12) == pytest.approx(-20.0, rel=1e-12)


@pytest.mark.parametrize("c_bank, c_equation", [
    (1e-12, 0.0),
    (1e-12, -1e-12),
    (math.nan, 1e-12),
    (1e-12, math.inf),
])
def test_cm_error_pct_garbled_input_raises(c_bank, c_equation):
    with pytest.raises(ValueError):
        tuning.cm_error_pct(c_bank, c_equation)


def test_worst_error_both_orders():
    assert tuning.worst_error({0: 1.0, 1: 3.0}) == (1, 3.0)
    assert tuning.worst_error({0: 3.0, 1: 1.0}) == (0, 3.0)


def test_worst_error_negative_of_larger_magnitude():
    assert tuning.worst_error({0: 2.0, 1: -5.0, 2: 4.0}) == (1, -5.0)
    assert tuning.worst_error({2: 4.0, 1: -5.0, 0: 2.0}) == (1, -5.0)
    assert tuning.worst_error({5: -1.5, 6: 0.5}) == (5, -1.5)


def test_worst_error_garbled_input_raises():
    with pytest.raises(ValueError):
        tuning.worst_error({})
    with pytest.raises(ValueError):
        tuning.worst_error({0: 1.0, 1: math.nan})


# ------------------------------------------------------------------------------
# Reactance-match frequency
# ------------------------------------------------------------------------------

def _gate_reactance(f, c_bank):
    omega = 2 * math.pi * f
    _, reactance = tuning.shunt_section(f, L_C)
    return reactance + omega * L_G - 1.0 / (omega * c_bank)


def test_reactance_match_linear_crossing():
    f = 1.7e9 + 50e6 * np.arange(21)
    x_source = 40.0 + 4e-8 * (f - 1.7e9)
    x_opt = 70.0 - 1e-8 * (f - 1.7e9)
    # 40 + 4e-8 d = 70 - 1e-8 d gives d = 600 MHz
    assert tuning.reactance_match_frequency(f, x_source, x_opt) == pytest.approx(2.3e9, rel=1e-12)


def test_reactance_match_falling_crossing():
    f = 1.7e9 + 50e6 * np.arange(21)
    x_source = 90.0 - 5e-8 * (f - 1.7e9)
    x_opt = np.full_like(f, 65.0)
    assert tuning.reactance_match_frequency(f, x_source, x_opt) == pytest.approx(2.2e9, rel=1e-12)


def test_reactance_match_recovers_cm_equation():
    c_m, _ = tuning.cm_equation(F0, L_C, L_G, X_OPT)
    f = 1.7e9 + 1e6 * np.arange(1001) + 0.37e6
    x_source = _gate_reactance(f, c_m)
    f_match = tuning.reactance_match_frequency(f, x_source, np.full_like(f, X_OPT))
    assert f_match == pytest.approx(F0, abs=1e3)


def test_reactance_match_on_grid_point():
    f = np.array([1.0e9, 2.0e9, 3.0e9])
    assert tuning.reactance_match_frequency(f, [1.0, 5.0, 9.0], [5.0, 5.0, 5.0]) == 2.0e9


def test_reactance_match_without_crossing_raises():
    f = 1.7e9 + 50e6 * np.arange(21)
    with pytest.raises(ValueError, match="does not cross"):
        tuning.reactance_match_frequency(f, np.full_like(f, 30.0), np.full_like(f, 67.0))


def test_reactance_match_two_crossings_raises():
    f = 1.7e9 + 50e6 * np.arange(21)
    x_source = 60.0 + 1e-16 * (f - 2.2e9) ** 2
    with pytest.raises(ValueError, match="2 times"):
        tuning.reactance_match_frequency(f, x_source, np.full_like(f, 70.0))


def test_reactance_match_garbled_input_raises():
    f = 1.7e9 + 50e6 * np.arange(21)
    x_source = 40.0 + 4e-8 * (f - 1.7e9)
    x_opt = np.full_like(f, 67.0)
    garbled = x_opt.copy()
    garbled[7] = math.nan
    with pytest.raises(ValueError):
        tuning.reactance_match_frequency(f, x_source, garbled)
    with pytest.raises(ValueError):
        tuning.reactance_match_frequency(f, x_source[:-1], x_opt)
    with pytest.raises(ValueError):
        tuning.reactance_match_frequency(f[::-1], x_source, x_opt)


# ------------------------------------------------------------------------------
# Full input network
# ------------------------------------------------------------------------------

L_GATE = 9.5e-9


def _ideal(f, inductance):
    return 1j * 2 * math.pi * np.asarray(f) * inductance


def _coils(f, lossy=False):
    """Shunt admittance of L_c and two-port of L_g: ideal, or spirals with end branches."""
    if lossy:
        return _spiral(f, L_C)[..., 0, 0], _spiral(f, L_GATE)
    return 1 / _ideal(f, L_C), _two_port(1 / _ideal(f, L_GATE))


def _pi(f, c_series, c_in=0.0, c_mid=0.0, g_series=0.0):
    omega = 2 * math.pi * np.asarray(f)
    series = g_series + 1j * omega * c_series
    y11 = series + 1j * omega * c_in
    y22 = series + 1j * omega * c_mid
    return y11, -series, -series, y22


def test_gate_impedance_of_series_chain():
    # 50 ohm || j w L_c gives R' + jX', then -j/(w C) and j w L_g
    c_series = 0.9e-12
    omega = 2 * math.pi * F0
    resistance, reactance = tuning.shunt_section(F0, L_C)
    z = tuning.gate_impedance(F0, *_pi(F0, c_series), *_coils(F0))
    assert z.real == pytest.approx(resistance, rel=1e-9)
    assert z.imag == pytest.approx(reactance - 1 / (omega * c_series) + omega * L_GATE, rel=1e-9)


def test_gate_impedance_loads_mid_with_the_mid_end_only():
    # Z_gate = Z_series + 1/(Y_bank_out + Y_mid_end), with the bank driven by
    # 50 ohm in parallel with L_c; L_g's gate end belongs to the core
    omega = 2 * math.pi * F0
    y_shunt, _ = _coils(F0, lossy=True)
    y11, y12, y21, y22 = _pi(F0, 0.9e-12, c_in=0.1e-12, c_mid=0.05e-12, g_series=1e-3)
    y_bank_out = y22 - y12 * y21 / (y11 + 1 / 50 + y_shunt)
    y_series = 1 / (4.0 + 1j * omega * L_GATE) + 1j * omega * 0.2e-12
    y_mid_end = 1 / (30.0 + 1 / (1j * omega * 0.1e-12))
    expected = 1 / y_series + 1 / (y_bank_out + y_mid_end)

    found = tuning.gate_impedance(F0, y11, y12, y21, y22, y_shunt, _spiral(F0, L_GATE, 0.1e-12, 0.3e-12))
    assert found == pytest.approx(expected, rel=1e-12)
    other_gate_end = tuning.gate_impedance(F0, y11, y12, y21, y22, y_shunt, _spiral(F0, L_GATE, 0.1e-12, 0.9e-12))
    assert other_gate_end == pytest.approx(expected, rel=1e-12)
    swapped = tuning.gate_impedance(F0, y11, y12, y21, y22, y_shunt, _spiral(F0, L_GATE, 0.3e-12, 0.1e-12))
    assert abs(swapped / expected - 1) > 1e-3


def test_full_capacitance_ideal_network_is_the_equation():
    c_equation, _ = tuning.cm_equation(F0, L_C, L_GATE, X_OPT)
    c_full = tuning.full_network_capacitance(F0, *_pi(F0, 1.3e-12), *_coils(F0), X_OPT)
    assert c_full == pytest.approx(c_equation, rel=1e-9, abs=0)


def test_full_match_ideal_network_is_the_equation():
    f = 1.7e9 + 10e6 * np.arange(101)
    c_bank, _ = tuning.cm_equation(F0, L_C, L_GATE, X_OPT)
    x_opt = np.full_like(f, X_OPT)
    expected = tuning.reactance_match_frequency(f, _gate_reactance_lg(f, c_bank), x_opt)
    found = tuning.full_match_frequency(f, *_pi(f, c_bank), *_coils(f), x_opt)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(F0, abs=0.2e6)


def _gate_reactance_lg(f, c_bank):
    omega = 2 * math.pi * f
    return tuning.shunt_section(f, L_C)[1] + omega * L_GATE - 1.0 / (omega * c_bank)


@pytest.mark.parametrize("c_mid", [0.02e-12, 0.04e-12])
def test_full_capacitance_mid_shunt_first_order(c_mid):
    # Z_mid = Z1/(1 + j w C_sh Z1) with Z1 = R' + jV, so to first order the
    # series reactance falls by w C_sh (R'^2 - V^2), V = X_opt - w L_g, and
    # C_full/C_eq - 1 = w C_sh (R'^2 - V^2)/D
    omega = 2 * math.pi * F0
    resistance, _ = tuning.shunt_section(F0, L_C)
    c_equation, difference = tuning.cm_equation(F0, L_C, L_GATE, X_OPT)
    v = X_OPT - omega * L_GATE
    first_order = omega * c_mid * (resistance ** 2 - v ** 2) / difference
    c_full = tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12, c_mid=c_mid), *_coils(F0), X_OPT)
    assert first_order < -0.01
    assert c_full / c_equation - 1 == pytest.approx(first_order, rel=0.03)


def test_full_capacitance_gate_coil_mid_end_is_a_mid_shunt():
    # L_g's mid-end capacitor acts exactly as the same capacitor in the bank at mid
    omega = 2 * math.pi * F0
    y_shunt, _ = _coils(F0)
    in_coil = tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12), y_shunt,
                                              _two_port(1 / _ideal(F0, L_GATE), 1j * omega * 0.03e-12,
                                                        1j * omega * 0.5e-12), X_OPT)
    in_bank = tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12, c_mid=0.03e-12), *_coils(F0), X_OPT)
    assert in_coil == pytest.approx(in_bank, rel=1e-9, abs=0)
    assert abs(in_coil / tuning.cm_equation(F0, L_C, L_GATE, X_OPT)[0] - 1) > 0.01


def test_full_capacitance_input_shunt_exact():
    # a shunt at rf_in only changes X': X_A = Im 1/(1/50 + 1/(j w L_c) + j w C_in)
    c_in = 0.4e-12
    omega = 2 * math.pi * F0
    x_a = (1 / (1 / 50 + 1 / _ideal(F0, L_C) + 1j * omega * c_in)).imag
    expected = 1 / (omega * (x_a + omega * L_GATE - X_OPT))
    c_full = tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12, c_in=c_in), *_coils(F0), X_OPT)
    assert c_full == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("c_in, c_mid, c_coil_mid", [
    (0.3e-12, 0.05e-12, 0.0),
    (0.1e-12, 0.15e-12, 0.03e-12),
])
def test_full_capacitance_lossless_pi_closed_form(c_in, c_mid, c_coil_mid):
    # ideal coils and a lossless bank with both shunt loads, L_g's mid end at mid
    omega = 2 * math.pi * F0
    y_source = 1 / 50 + 1 / _ideal(F0, L_C) + 1j * omega * c_in
    expected = series_capacitance(F0, y_source, c_mid + c_coil_mid, omega * L_GATE, X_OPT)
    y_shunt, _ = _coils(F0)
    gate_coil = _two_port(1 / _ideal(F0, L_GATE), 1j * omega * c_coil_mid, 1j * omega * 0.4e-12)
    c_full = tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12, c_in=c_in, c_mid=c_mid), y_shunt,
                                             gate_coil, X_OPT)
    assert c_full == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(expected / tuning.cm_equation(F0, L_C, L_GATE, X_OPT)[0] - 1) > 0.005


def test_full_capacitance_lossy_coils_is_the_measured_equation():
    # with no shunt at mid, the whole network is the measured equation
    omega = 2 * math.pi * F0
    y_shunt = _spiral(F0, L_C)[0, 0]
    z_series = 4.0 + 1j * omega * L_GATE
    expected, _ = tuning.measured_cm_equation(F0, y_shunt, z_series, X_OPT)
    c_full = tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12), y_shunt, _two_port(1 / z_series), X_OPT)
    assert c_full == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(c_full / tuning.cm_equation(F0, L_C, L_GATE, X_OPT)[0] - 1) > 1e-3


def test_full_capacitance_gives_back_the_bank():
    # shunts, series loss and spirals with end branches: X_opt taken from the
    # bank's own gate reactance must return the bank's series capacitance
    c_bank = 0.72e-12
    bank = _pi(F0, c_bank, c_in=0.06e-12, c_mid=0.09e-12, g_series=0.9e-3)
    coils = _coils(F0, lossy=True)
    x_gate = tuning.gate_impedance(F0, *bank, *coils).imag
    assert tuning.full_network_capacitance(F0, *bank, *coils, x_gate) == pytest.approx(c_bank, rel=1e-9, abs=0)


def test_error_split_multiplies_out():
    network, offset = tuning.error_split_pct(0.60e-12, 0.67e-12, 0.685e-12)
    assert network == pytest.approx(100 * (0.67 / 0.685 - 1), rel=1e-12)
    assert offset == pytest.approx(100 * (0.60 / 0.67 - 1), rel=1e-12)
    assert (1 + network / 100) * (1 + offset / 100) == pytest.approx(0.60 / 0.685, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.6e-12, 0.0, 0.7e-12),
    (0.6e-12, 0.7e-12, -0.7e-12),
    (math.nan, 0.7e-12, 0.7e-12),
    (0.6e-12, math.inf, 0.7e-12),
])
def test_error_split_garbled_raises(arguments):
    with pytest.raises(ValueError):
        tuning.error_split_pct(*arguments)


def test_full_network_garbled_raises():
    f = 1.7e9 + 10e6 * np.arange(101)
    bank = _pi(f, 1.0e-12)
    y_lc, y_lg = _coils(f)
    garbled = bank[0].copy()
    garbled[40] = complex(math.nan, 0.0)
    with pytest.raises(ValueError):
        tuning.gate_impedance(f, garbled, *bank[1:], y_lc, y_lg)
    with pytest.raises(ValueError):
        tuning.gate_impedance(f, *bank, y_lc[:-1], y_lg)
    with pytest.raises(ValueError, match="shape"):
        tuning.gate_impedance(f, *bank, y_lc, y_lg[:-1])
    lopsided = y_lg.copy()
    lopsided[:, 1, 0] *= 1.2
    with pytest.raises(ValueError, match="Y21"):
        tuning.gate_impedance(f, *bank, y_lc, lopsided)
    with pytest.raises(ValueError):
        tuning.full_match_frequency(f, *bank, y_lc, y_lg, np.full(f.size - 1, X_OPT))
    with pytest.raises(ValueError):
        tuning.full_network_capacitance(f, *bank, y_lc, y_lg, X_OPT)
    with pytest.raises(ValueError):
        tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12), *_coils(F0), math.nan)


def test_full_capacitance_without_solution_raises():
    # X_opt above X' + w L_g: no positive series capacitance reaches it
    with pytest.raises(ValueError, match="series capacitances"):
        tuning.full_network_capacitance(F0, *_pi(F0, 1.0e-12), *_coils(F0), 200.0)
