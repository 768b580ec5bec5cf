# ==============================================================================
# test_twoport.py  Two-port arithmetic against known answers and scikit-rf
# ==============================================================================

import math

import numpy as np
import pytest
import skrf

from sahna import twoport
from sahna.fitter import NoiseParameters
from sahna.twoport import BOLTZMANN, T0, TwoPortError

FREQUENCY = skrf.Frequency(1.7, 2.7, 6, "GHz")
N = FREQUENCY.npoints

# scikit-rf's Boltzmann constant is the 2014 value, 3.5e-7 below the exact one
KT_RATIO = skrf.constants.K_BOLTZMANN / BOLTZMANN


def random_s(seed, size=N):
    rng = np.random.default_rng(seed)
    return 0.4 * (rng.normal(size=(size, 2, 2)) + 1j * rng.normal(size=(size, 2, 2)))


def network(s, z0, noise=None):
    result = skrf.Network(frequency=FREQUENCY, s=s, z0=z0)
    if noise is not None:
        result.noise = noise
        result.noise_freq = FREQUENCY
    return result


def noisy_random(seed, kelvin=T0):
    """A lossy passive network from random series and shunt elements."""
    rng = np.random.default_rng(seed)
    z = rng.uniform(5, 40, N) + 1j * rng.uniform(-60, 60, N)
    y = rng.uniform(1e-3, 8e-3, N) + 1j * rng.uniform(-0.02, 0.02, N)
    return twoport.series(z, kelvin) @ twoport.shunt(y, kelvin)


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def test_series_resistor_between_unequal_references():
    # S11 = (R + z2 - z1)/(R + z2 + z1) = (30 + 150)/280, S21 = 2 sqrt(50*200)/280
    s = twoport.abcd_to_s(twoport.series(np.full(1, 30.0), T0).abcd, 50.0, 200.0)[0]
    assert s[0, 0] == pytest.approx(180.0 / 280.0, rel=1e-12)
    assert s[1, 0] == pytest.approx(200.0 / 280.0, rel=1e-12)
    assert s[1, 1] == pytest.approx(-120.0 / 280.0, rel=1e-12)


def test_shunt_admittance_known_answer():
    # S21 = 2/(2 + Y Z0) with Y Z0 = 1 + 1j
    s = twoport.abcd_to_s(twoport.shunt(np.full(1, 0.02 + 0.02j), T0).abcd, 50.0, 50.0)[0]
    assert s[1, 0] == pytest.approx(2.0 / (3.0 + 1.0j), rel=1e-12)
    assert s[0, 0] == pytest.approx(-(1.0 + 1.0j) / (3.0 + 1.0j), rel=1e-12)


@pytest.mark.parametrize("z0", [(50.0, 50.0), (50.0, 200.0), (200.0, 50.0)])
def test_conversions_match_scikit_rf(z0):
    s = random_s(1)
    reference = network(s, list(z0))
    abcd = twoport.s_to_abcd(s, *z0)
    np.testing.assert_allclose(abcd, reference.a, rtol=1e-10, atol=1e-12)
    np.testing.assert_allclose(twoport.abcd_to_s(reference.a, *z0), s, rtol=1e-10, atol=1e-12)
    np.testing.assert_allclose(twoport.y_to_abcd(reference.y), reference.a, rtol=1e-10, atol=1e-12)
    np.testing.assert_allclose(twoport.abcd_to_y(reference.a), reference.y, rtol=1e-10, atol=1e-12)


def test_swapped_references_give_other_s():
    abcd = twoport.series(np.full(1, 30.0), T0).abcd
    forward = twoport.abcd_to_s(abcd, 50.0, 200.0)[0, 0, 0]
    swapped = twoport.abcd_to_s(abcd, 200.0, 50.0)[0, 0, 0]
    assert abs(forward - swapped) > 0.5


def test_cascade_matches_scikit_rf():
    first, second = random_s(2), random_s(3)
    reference = network(first, [50.0, 50.0]) ** network(second, [50.0, 200.0])
    abcd = twoport.s_to_abcd(first, 50.0, 50.0) @ twoport.s_to_abcd(second, 50.0, 200.0)
    np.testing.assert_allclose(twoport.abcd_to_s(abcd, 50.0, 200.0), reference.s, rtol=1e-9, atol=1e-12)


def test_cascade_order_matters():
    first = twoport.series(np.full(N, 20.0), T0)
    second = twoport.shunt(np.full(N, 0.01), T0)
    forward = twoport.abcd_to_s(twoport.cascade(first, second).abcd, 50.0, 50.0)
    backward = twoport.abcd_to_s(twoport.cascade(second, first).abcd, 50.0, 50.0)
    assert abs(forward[0, 0, 0] - backward[0, 0, 0]) > 0.05


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_series_resistor_noise_factor():
    # F = 1 + R/R_s at 290 K, and 1 + (R/R_s) T/T0 when hotter
    resistor = twoport.series(np.full(1, 25.0), T0)
    assert twoport.noise_factor(resistor, 50.0)[0] == pytest.approx(1.5, rel=1e-12)
    hot = twoport.series(np.full(1, 25.0), 2 * T0)
    assert twoport.noise_factor(hot, 50.0)[0] == pytest.approx(2.0, rel=1e-12)


def test_matched_attenuator_noise_factor_is_its_loss():
    # 6.0206 dB pi pad in 50 ohm: shunt 150 ohm, series 37.5 ohm, loss 4
    shunt_r, series_r = 150.0, 37.5
    pad_y = np.array([[1 / shunt_r + 1 / series_r, -1 / series_r],
                      [-1 / series_r, 1 / shunt_r + 1 / series_r]], dtype=complex)[None]
    pad = twoport.passive(pad_y, T0)
    s = twoport.abcd_to_s(pad.abcd, 50.0, 50.0)[0]
    assert abs(s[0, 0]) < 1e-12
    assert abs(s[1, 0]) ** 2 == pytest.approx(0.25, rel=1e-12)
    assert twoport.noise_factor(pad, 50.0)[0] == pytest.approx(4.0, rel=1e-12)


def test_passive_noise_equals_cascade_of_its_elements():
    rng = np.random.default_rng(4)
    y_in = rng.uniform(1e-3, 5e-3, N) + 1j * rng.uniform(0.0, 0.01, N)
    y_out = rng.uniform(1e-3, 5e-3, N) + 1j * rng.uniform(0.0, 0.01, N)
    z = rng.uniform(3, 10, N) - 1j * rng.uniform(40, 90, N)
    elements = twoport.cascade(twoport.shunt(y_in, 350.0), twoport.series(z, 350.0), twoport.shunt(y_out, 350.0))
    y = twoport.abcd_to_y(elements.abcd)
    whole = twoport.passive(y, 350.0)
    np.testing.assert_allclose(whole.abcd, elements.abcd, rtol=1e-10)
    np.testing.assert_allclose(whole.noise, elements.noise, rtol=1e-9, atol=1e-30)


def test_noisy_cascade_matches_scikit_rf():
    first, second = noisy_random(5), noisy_random(6, kelvin=400.0)
    z0 = [50.0, 50.0]
    reference = (network(twoport.abcd_to_s(first.abcd, 50, 50), z0, first.noise)
                 ** network(twoport.abcd_to_s(second.abcd, 50, 50), z0, second.noise))
    whole = first @ second
    np.testing.assert_allclose(whole.noise, reference.noise, rtol=1e-9, atol=1e-30)
    for z_source in (50.0, 20.0 + 35.0j):
        excess, reference_excess = twoport.noise_factor(whole, z_source) - 1, reference.nf(z_source) - 1
        np.testing.assert_allclose(excess, reference_excess * KT_RATIO, rtol=1e-9)


def test_noise_parameters_match_scikit_rf_and_the_fitter():
    abcd = twoport.s_to_abcd(random_s(7), 50.0, 200.0)
    fmin_db, rn = np.linspace(1.0, 2.5, N), np.linspace(8.0, 20.0, N)
    y_opt = np.linspace(0.01, 0.02, N) - 1j * np.linspace(0.005, 0.015, N)
    device = twoport.noisy(abcd, fmin_db, rn, y_opt)

    reference = network(twoport.abcd_to_s(abcd, 50.0, 200.0), [50.0, 200.0])
    gamma_opt = (1 / y_opt - 50.0) / (1 / y_opt + 50.0)
    reference.set_noise_a(FREQUENCY, fmin_db, gamma_opt, rn)
    np.testing.assert_allclose(device.noise * KT_RATIO, reference.noise, rtol=1e-10, atol=1e-30)

    z_source = 35.0 + 60.0j
    factor = twoport.noise_factor(device, z_source)
    np.testing.assert_allclose(factor, reference.nf(z_source), rtol=1e-10)
    fitted = [NoiseParameters(fmin_db=f, rn_ohm=r, y_opt=y) for f, r, y in zip(fmin_db, rn, y_opt)]
    np.testing.assert_allclose(10 * np.log10(factor), [p.nf_db(z_source) for p in fitted], rtol=1e-10)

    back_fmin, back_rn, back_y = twoport.noise_parameters(device)
    np.testing.assert_allclose(back_fmin, fmin_db, rtol=1e-10)
    np.testing.assert_allclose(back_rn, rn, rtol=1e-10)
    np.testing.assert_allclose(back_y, y_opt, rtol=1e-10)


def test_noise_factor_at_optimum_is_fmin():
    device = twoport.noisy(np.eye(2)[None], 1.5, 12.0, 0.015 - 0.01j)
    assert 10 * math.log10(twoport.noise_factor(device, 1 / (0.015 - 0.01j))[0]) == pytest.approx(1.5, rel=1e-12)
    assert twoport.noise_factor(device, 50.0)[0] > 10 ** 0.15


def test_thermal_noise_scale():
    resistor = twoport.series(np.full(1, 1000.0), 300.0)
    assert resistor.noise[0, 0, 0].real == pytest.approx(4 * BOLTZMANN * 300.0 * 1000.0, rel=1e-12, abs=0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_bad_inputs_raise():
    with pytest.raises(TwoPortError, match="not finite"):
        twoport.series(np.array([np.nan]), T0)
    with pytest.raises(TwoPortError, match="2 x 2"):
        twoport.y_to_abcd(np.ones((3, 3)))
    with pytest.raises(TwoPortError, match="Y21 is zero"):
        twoport.y_to_abcd(np.array([[[1, 0], [0, 1]]], dtype=complex))
    with pytest.raises(TwoPortError, match="temperature"):
        twoport.shunt(np.full(1, 0.01), -5.0)
    with pytest.raises(TwoPortError, match="source resistance"):
        twoport.noise_factor(twoport.series(np.full(1, 10.0), T0), -50.0)
    with pytest.raises(TwoPortError, match="reference"):
        twoport.abcd_to_s(np.eye(2)[None], 0.0, 50.0)
    with pytest.raises(TwoPortError, match="differ in shape"):
        twoport.TwoPort(np.ones((2, 2, 2)), np.ones((3, 2, 2)))
    with pytest.raises(TwoPortError, match="Fmin"):
        twoport.noisy(np.eye(2)[None], -1.0, 10.0, 0.02)
    with pytest.raises(TwoPortError, match="no two-ports"):
        twoport.cascade()
