# ==============================================================================
# test_model.py  Amplifier model against scikit-rf and known answers
# ==============================================================================

import math

import numpy as np
import pytest
import skrf

from sahna import tuning
from sahna.model import Bank, Coils, Core, ModelError, amplifier, shunt_section
from sahna.twoport import BOLTZMANN, T0

FREQUENCY = skrf.Frequency(1.6, 2.8, 13, "GHz")
F = FREQUENCY.f
OMEGA = 2 * math.pi * F
KT_RATIO = skrf.constants.K_BOLTZMANN / BOLTZMANN


def shunt_coil():
    # L_c of 4.2 nH with 3 ohm, 0.1 pF through 40 ohm to ground
    return 1 / (3.0 + 1j * OMEGA * 4.2e-9) + 1 / (40.0 + 1 / (1j * OMEGA * 0.1e-12))


def gate_branches(gate_end=0.3e-12):
    """Series impedance, mid-end and gate-end admittances of a 9.5 nH spiral."""
    series = 1 / (1 / (5.0 + 1j * OMEGA * 9.5e-9) + 1 / (9.0 + 1 / (1j * OMEGA * 0.19e-12)))
    mid_end = 1 / (500.0 + 1 / (1j * OMEGA * 0.21e-12))
    return series, mid_end, 1 / (500.0 + 1 / (1j * OMEGA * gate_end))


def example_coils(gate_end=0.3e-12, shunt=None):
    series, mid_end, far_end = gate_branches(gate_end)
    y = np.empty((F.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / series + mid_end
    y[:, 0, 1] = y[:, 1, 0] = -1 / series
    y[:, 1, 1] = 1 / series + far_end
    return Coils(frequency=F, y_shunt=shunt_coil() if shunt is None else shunt, y_gate=y)


COILS = example_coils()


def example_bank(q=8.0):
    return Bank(frequency=F, c_bank=np.linspace(1.6e-12, 1.4e-12, F.size), q=np.full(F.size, q),
                y_in=2e-4 + 1j * OMEGA * 0.35e-12, y_mid=1e-4 + 1j * OMEGA * 0.2e-12)


def example_core():
    # gate: 12 ohm + 0.6 pF; forward 40 mS into the 200 ohm side; small feedback
    z_in = 12.0 + 1.0 / (1j * OMEGA * 0.6e-12)
    y = np.zeros((F.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1.0 / z_in
    y[:, 0, 1] = -1j * OMEGA * 2e-15
    y[:, 1, 0] = 0.04 * np.exp(-1j * OMEGA * 20e-12)
    y[:, 1, 1] = 1.0 / 400.0 + 1j * OMEGA * 0.4e-12
    return Core(frequency=F, y=y, fmin_db=np.linspace(1.2, 1.6, F.size), rn=np.linspace(14.0, 18.0, F.size),
                y_opt=np.linspace(0.004, 0.006, F.size) - 1j * np.linspace(0.012, 0.009, F.size))


# ------------------------------------------------------------------------------
# Independent reference in scikit-rf
# ------------------------------------------------------------------------------

def element(z=None, y=None, kelvin=T0):
    """Series impedance or shunt admittance from the textbook S, with its noise."""
    s = np.zeros((F.size, 2, 2), dtype=complex)
    noise = np.zeros((F.size, 2, 2), dtype=complex)
    if z is not None:
        s[:, 0, 0] = s[:, 1, 1] = z / (z + 100.0)
        s[:, 0, 1] = s[:, 1, 0] = 100.0 / (z + 100.0)
        noise[:, 0, 0] = 4 * BOLTZMANN * kelvin * np.real(z)
    else:
        s[:, 0, 0] = s[:, 1, 1] = -y * 50.0 / (2.0 + y * 50.0)
        s[:, 0, 1] = s[:, 1, 0] = 2.0 / (2.0 + y * 50.0)
        noise[:, 1, 1] = 4 * BOLTZMANN * kelvin * np.real(y)
    result = skrf.Network(frequency=FREQUENCY, s=s, z0=50.0)
    result.noise, result.noise_freq = noise, FREQUENCY
    return result


def reference_amplifier(bank, core, kelvin):
    series_z = 1.0 / (1j * OMEGA * bank.c_bank) + 1.0 / (OMEGA * bank.c_bank * bank.q)
    active = skrf.Network(frequency=FREQUENCY, s=skrf.network.y2s(core.y, [50.0, 200.0]), z0=[50.0, 200.0])
    z_opt = 1.0 / core.y_opt
    active.set_noise_a(FREQUENCY, core.fmin_db, (z_opt - 50.0) / (z_opt + 50.0), core.rn)
    # L_g up to the gate: its mid-end branch and its series branch
    gate_series, mid_end, _ = gate_branches()
    chain = [element(y=shunt_coil(), kelvin=kelvin),
             element(y=bank.y_in, kelvin=kelvin), element(z=series_z, kelvin=kelvin),
             element(y=bank.y_mid, kelvin=kelvin), element(y=mid_end, kelvin=kelvin),
             element(z=gate_series, kelvin=kelvin), active]
    whole = chain[0]
    for stage in chain[1:]:
        whole = whole ** stage
    return whole


@pytest.mark.parametrize("kelvin", [T0, 398.15])
def test_amplifier_matches_scikit_rf(kelvin):
    bank, core = example_bank(), example_core()
    response = amplifier(bank, core, COILS, kelvin)
    reference = reference_amplifier(bank, core, kelvin)
    np.testing.assert_allclose(response.s21_db, reference.s_db[:, 1, 0], atol=1e-9)
    np.testing.assert_allclose(response.s11_db, reference.s_db[:, 0, 0], atol=1e-9)
    # the active part's noise is set in scikit-rf with its own Boltzmann constant
    np.testing.assert_allclose(10 ** (response.nf_db / 10), reference.nf(50.0), rtol=1e-6)


def test_gate_impedance_is_the_network_seen_from_the_gate():
    bank = example_bank()
    response = amplifier(bank, example_core(), COILS, T0)
    gate_series, mid_end, _ = gate_branches()
    source = 1 / (1 / 50.0 + shunt_coil())
    series_z = 1.0 / (1j * OMEGA * bank.c_bank) + 1.0 / (OMEGA * bank.c_bank * bank.q)
    z = 1.0 / (1.0 / source + bank.y_in)
    z = 1.0 / (1.0 / (z + series_z) + bank.y_mid + mid_end) + gate_series
    np.testing.assert_allclose(response.z_gate, z, rtol=1e-12)


def test_gate_end_belongs_to_the_core():
    # L_g's gate-end branch is in the core's table, so the model leaves it out
    bank, core = example_bank(), example_core()
    one = amplifier(bank, core, example_coils(gate_end=0.3e-12), T0)
    other = amplifier(bank, core, example_coils(gate_end=0.9e-12), T0)
    np.testing.assert_allclose(other.nf_db, one.nf_db, rtol=1e-12)
    np.testing.assert_allclose(other.s21_db, one.s21_db, rtol=1e-12)


def test_shunt_section_is_the_measured_one():
    z = shunt_section(COILS)
    resistance, reactance = tuning.measured_shunt_section(shunt_coil())
    np.testing.assert_allclose(z.real, resistance, rtol=1e-12)
    np.testing.assert_allclose(z.imag, reactance, rtol=1e-12)
    ideal = example_coils(shunt=1 / (1j * OMEGA * 4.2e-9))
    np.testing.assert_allclose(shunt_section(ideal).imag, tuning.shunt_section(F, 4.2e-9)[1], rtol=1e-12)


def test_lossless_coils_add_no_noise():
    # a lossless network before the core leaves NF at the core's own at that source
    bank, core = example_bank(q=1e12), example_core()
    bank = Bank(frequency=F, c_bank=bank.c_bank, q=bank.q, y_in=np.zeros(F.size), y_mid=np.zeros(F.size))
    y = np.empty((F.size, 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / (1j * OMEGA * 9.5e-9)
    y[:, 0, 1] = y[:, 1, 0] = -y[:, 0, 0]
    coils = Coils(frequency=F, y_shunt=1 / (1j * OMEGA * 4.2e-9), y_gate=y)
    response = amplifier(bank, core, coils, 398.15)
    fmin = 10 ** (core.fmin_db / 10)
    y_source = 1 / response.z_gate
    expected = fmin + core.rn / y_source.real * np.abs(y_source - core.y_opt) ** 2
    np.testing.assert_allclose(10 ** (response.nf_db / 10), expected, rtol=1e-9)


def test_coil_inputs_are_checked():
    y = COILS.y_gate.copy()
    y[:, 1, 0] *= 1.1
    with pytest.raises(ModelError, match="reciprocal"):
        Coils(frequency=F, y_shunt=shunt_coil(), y_gate=y)
    with pytest.raises(ModelError, match="shape"):
        Coils(frequency=F, y_shunt=shunt_coil()[:-1], y_gate=COILS.y_gate)
    with pytest.raises(ModelError, match="shape"):
        Coils(frequency=F, y_shunt=shunt_coil(), y_gate=COILS.y_gate[:, 0, :])
    garbled = shunt_coil()
    garbled[4] = math.nan
    with pytest.raises(ModelError, match="not finite"):
        Coils(frequency=F, y_shunt=garbled, y_gate=COILS.y_gate)


# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------

def test_bank_from_admittance_known_answer():
    # series 1.5 pF with 4 ohm: Q = 1/(w C R) at 2.2 GHz = 12.057
    f = np.array([2.2e9])
    w = 2 * math.pi * 2.2e9
    series_y = 1.0 / (4.0 + 1.0 / (1j * w * 1.5e-12))
    y_in, y_mid = 1j * w * 0.3e-12, 1e-4 + 1j * w * 0.1e-12
    y = np.array([[[y_in + series_y, -series_y], [-series_y, y_mid + series_y]]])
    bank = Bank.from_admittance(f, y)
    assert bank.c_bank[0] == pytest.approx(1.5e-12, rel=1e-12, abs=0)
    assert bank.q[0] == pytest.approx(12.0572, rel=1e-4)
    assert bank.y_mid[0] == pytest.approx(y_mid, rel=1e-12)
    np.testing.assert_allclose(bank.admittance(), y, rtol=1e-12)


def test_bank_q_sweep_lowers_nf():
    core = example_core()
    nf = [amplifier(example_bank(), core, COILS, T0, bank_q=q).nf_db for q in (3.0, 10.0, 30.0, 1e4)]
    for lower, higher in zip(nf[:-1], nf[1:]):
        assert np.all(higher < lower)
    unchanged = amplifier(example_bank(q=8.0), core, COILS, T0)
    np.testing.assert_allclose(amplifier(example_bank(q=2.0), core, COILS, T0, bank_q=8.0).nf_db,
                               unchanged.nf_db, rtol=1e-12)


def test_hot_network_adds_noise_but_not_gain():
    bank, core = example_bank(), example_core()
    cold, hot = amplifier(bank, core, COILS, T0), amplifier(bank, core, COILS, 398.15)
    assert np.all(hot.nf_db > cold.nf_db + 0.05)
    np.testing.assert_allclose(hot.s21_db, cold.s21_db, rtol=1e-12)


def test_bank_inputs_are_checked():
    f = np.array([2.2e9])
    series_y = 1.0 / (4.0 + 1.0 / (1j * 2 * math.pi * 2.2e9 * 1.5e-12))
    lopsided = np.array([[[series_y, -series_y], [-1.1 * series_y, series_y]]])
    with pytest.raises(ModelError, match="reciprocal"):
        Bank.from_admittance(f, lopsided)
    inductive = np.array([[[1 / 5j, -1 / 5j], [-1 / 5j, 1 / 5j]]])
    with pytest.raises(ModelError, match="capacitor"):
        Bank.from_admittance(f, inductive)
    with pytest.raises(ModelError, match="shape"):
        Bank(frequency=F, c_bank=np.ones(3), q=np.ones(F.size), y_in=np.zeros(F.size), y_mid=np.zeros(F.size))
    with pytest.raises(ModelError, match="q must not be zero"):
        example_bank(q=0.0)
    with pytest.raises(ModelError, match="not finite"):
        example_bank(q=math.nan)


def test_grids_must_agree():
    core = example_core()
    other = Bank(frequency=F * 1.01, c_bank=np.full(F.size, 1e-12), q=np.full(F.size, 8.0),
                 y_in=np.zeros(F.size), y_mid=np.zeros(F.size))
    with pytest.raises(ModelError, match="grids"):
        amplifier(other, core, COILS, T0)
    shifted = Coils(frequency=F * 1.01, y_shunt=COILS.y_shunt, y_gate=COILS.y_gate)
    with pytest.raises(ModelError, match="grids"):
        amplifier(example_bank(), core, shifted, T0)
    with pytest.raises(ModelError, match="temperature"):
        amplifier(example_bank(), core, COILS, 0.0)
