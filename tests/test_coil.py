# ==============================================================================
# test_coil.py  Tests of the constant-Q coil model
# ==============================================================================

import math

import numpy as np
import pytest

from sahna import coil

INDUCTANCE = 2.0e-9
F0         = 2.2e9
QUALITIES  = [5.0, 10.0, 15.0, 20.0]


# ------------------------------------------------------------------------------
# Elements and impedance
# ------------------------------------------------------------------------------

def test_elements_known_answer():
    # w0 L = 2 pi 2.2e9 * 2e-9 = 27.6460, R_p = 2 * 10 * 27.6460 = 552.920, R_s = 27.6460 / 20 = 1.38230
    parallel, series = coil.elements(INDUCTANCE, 10.0, F0)
    assert parallel == pytest.approx(552.920, rel=1e-5)
    assert series == pytest.approx(1.38230, rel=1e-5)


def test_elements_scale_with_f0():
    parallel, series = coil.elements(INDUCTANCE, 10.0, 2 * F0)
    assert parallel == pytest.approx(2 * 552.920, rel=1e-5)
    assert series == pytest.approx(2 * 1.38230, rel=1e-5)


def test_impedance_known_answer():
    # jX = j 27.6460, jX R_p / (R_p + jX) = 1.37885 + j 27.5770, plus R_s = 1.38230
    z = coil.impedance(F0, INDUCTANCE, 10.0)
    assert isinstance(z, complex)
    assert z.real == pytest.approx(2.76115, rel=1e-4)
    assert z.imag == pytest.approx(27.5770, rel=1e-5)


def test_impedance_array():
    f = np.array([1.7e9, 2.2e9, 2.7e9])
    z = coil.impedance(f, INDUCTANCE, 10.0)
    assert z.shape == (3,)
    assert z[1] == pytest.approx(coil.impedance(F0, INDUCTANCE, 10.0), rel=1e-12)


# ------------------------------------------------------------------------------
# Quality factor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q", QUALITIES)
def test_quality_at_f0(q):
    assert coil.quality(F0, INDUCTANCE, q, F0) == pytest.approx(q, rel=5e-3)


@pytest.mark.parametrize("q", QUALITIES)
def test_quality_across_band(q):
    f = np.linspace(1.7e9, 2.7e9, 101)
    ratio = coil.quality(f, INDUCTANCE, q, F0) / q
    assert np.all(np.abs(ratio - 1.0) < 0.04)


@pytest.mark.parametrize("q", QUALITIES)
def test_quality_at_10_ghz(q):
    assert coil.quality(10e9, INDUCTANCE, q, F0) == pytest.approx(q / 2.4, rel=0.02)


HIGH_Q = "Q at 100 MHz is 0.091 Q in this model, so it exceeds 1 when Q is above 11"


@pytest.mark.parametrize("q", [
    5.0,
    10.0,
    pytest.param(12.0, marks=pytest.mark.xfail(strict=True, reason=HIGH_Q)),
    pytest.param(15.0, marks=pytest.mark.xfail(strict=True, reason=HIGH_Q)),
    pytest.param(20.0, marks=pytest.mark.xfail(strict=True, reason=HIGH_Q)),
])
def test_quality_at_100_mhz(q):
    assert coil.quality(100e6, INDUCTANCE, q, F0) < 1.0


def test_quality_independent_of_inductance():
    f = np.linspace(1e8, 1e10, 7)
    np.testing.assert_allclose(coil.quality(f, 1e-9, 10.0, F0),
                               coil.quality(f, 8e-9, 10.0, F0), rtol=1e-12)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inductance, q, f0", [
    (0.0, 10.0, F0),
    (-2e-9, 10.0, F0),
    (math.nan, 10.0, F0),
    (INDUCTANCE, 0.0, F0),
    (INDUCTANCE, math.inf, F0),
    (INDUCTANCE, 10.0, -F0),
])
def test_elements_garbled_input_raises(inductance, q, f0):
    with pytest.raises(ValueError):
        coil.elements(inductance, q, f0)


@pytest.mark.parametrize("f", [0.0, -1e9, math.nan, [1e9, math.inf]])
def test_impedance_garbled_frequency_raises(f):
    with pytest.raises(ValueError):
        coil.impedance(f, INDUCTANCE, 10.0)
