# ==============================================================================
# twoport.py  ABCD two-ports with noise-correlation matrices
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0        = 290.0

# Noise-correlation matrices are one-sided spectral densities per hertz, so a
# resistor R at temperature T in series has C_A = [[4 k T R, 0], [0, 0]]. This
# is the normalisation of H. Hillbrand and P. H. Russer, "An efficient method
# for computer aided noise analysis of linear amplifier networks", IEEE Trans.
# Circuits and Systems, 1976, with 4kT in place of 2kT.


class TwoPortError(ValueError):
    """A two-port that is not finite or has no ABCD form."""


def _complex(name, values):
    array = np.asarray(values, dtype=complex)
    if array.size == 0:
        raise TwoPortError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise TwoPortError(f"{name} holds a value that is not finite")
    return array


def _matrices(name, values):
    array = _complex(name, values)
    if array.shape[-2:] != (2, 2):
        raise TwoPortError(f"{name} must end in 2 x 2, not {array.shape}")
    return array


def _temperature(kelvin):
    kelvin = float(kelvin)
    if not math.isfinite(kelvin) or kelvin <= 0.0:
        raise TwoPortError(f"temperature must be positive, not {kelvin} K")
    return kelvin


def _hermitian(matrix):
    return np.conj(np.swapaxes(matrix, -1, -2))


def _stack(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(a, b, c, d)
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


# ------------------------------------------------------------------------------
# Noisy two-port
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class TwoPort:
    """ABCD matrices and their noise-correlation matrices, (..., 2, 2) each."""

    abcd: np.ndarray
    noise: np.ndarray

    def __post_init__(self):
        abcd, noise = _matrices("abcd", self.abcd), _matrices("noise", self.noise)
        if abcd.shape != noise.shape:
            raise TwoPortError(f"abcd {abcd.shape} and noise {noise.shape} differ in shape")
        object.__setattr__(self, "abcd", abcd)
        object.__setattr__(self, "noise", noise)

    def __matmul__(self, other):
        """This two-port followed by other."""
        abcd = self.abcd @ other.abcd
        noise = self.noise + self.abcd @ other.noise @ _hermitian(self.abcd)
        return TwoPort(abcd, noise)

    def output_impedance(self, z_source):
        """Impedance at port 2 with z_source on port 1."""
        z = _complex("z_source", z_source)
        a, b, c, d = (self.abcd[..., i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
        return (d * z + b) / (c * z + a)

    def input_impedance(self, z_load):
        """Impedance at port 1 with z_load on port 2."""
        z = _complex("z_load", z_load)
        a, b, c, d = (self.abcd[..., i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
        return (a * z + b) / (c * z + d)


def cascade(*stages):
    """Two-ports in signal order, first at the source."""
    if not stages:
        raise TwoPortError("no two-ports to cascade")
    result = stages[0]
    for stage in stages[1:]:
        result = result @ stage
    return result


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------

def series(z, kelvin):
    """Series impedance, its real part noisy at kelvin."""
    z = _complex("z", z)
    zero, one = np.zeros_like(z), np.ones_like(z)
    noise = _stack(4.0 * BOLTZMANN * _temperature(kelvin) * z.real, zero, zero, zero)
    return TwoPort(_stack(one, z, zero, one), noise)


def shunt(y, kelvin):
    """Shunt admittance, its real part noisy at kelvin."""
    y = _complex("y", y)
    zero, one = np.zeros_like(y), np.ones_like(y)
    noise = _stack(zero, zero, zero, 4.0 * BOLTZMANN * _temperature(kelvin) * y.real)
    return TwoPort(_stack(one, zero, y, one), noise)


def y_to_abcd(y):
    y = _matrices("y", y)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]
    if np.any(y21 == 0.0):
        raise TwoPortError("Y21 is zero, so the two-port has no ABCD form")
    determinant = y11 * y22 - y12 * y21
    return _stack(-y22 / y21, -1.0 / y21, -determinant / y21, -y11 / y21)


def abcd_to_y(abcd):
    abcd = _matrices("abcd", abcd)
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    if np.any(b == 0.0):
        raise TwoPortError("B is zero, so the two-port has no Y form")
    determinant = a * d - b * c
    return _stack(d / b, -determinant / b, -1.0 / b, a / b)


def passive(y, kelvin):
    """Passive two-port from its Y matrix, noisy at one temperature.

    Its noise currents have C_Y = 2 k T (Y + Y^H), which is moved to the
    input as C_A = T C_Y T^H with T = [[0, B], [1, D]].
    """
    y = _matrices("y", y)
    abcd = y_to_abcd(y)
    c_y = 2.0 * BOLTZMANN * _temperature(kelvin) * (y + _hermitian(y))
    zero, one = np.zeros(abcd.shape[:-2]), np.ones(abcd.shape[:-2])
    transform = _stack(zero, abcd[..., 0, 1], one, abcd[..., 1, 1])
    return TwoPort(abcd, transform @ c_y @ _hermitian(transform))


def noisy(abcd, fmin_db, rn, y_opt):
    """Active two-port from its ABCD matrix and four noise parameters."""
    abcd = _matrices("abcd", abcd)
    shape = abcd.shape[:-2]
    fmin = np.broadcast_to(10.0 ** (np.asarray(fmin_db, dtype=float) / 10.0), shape)
    rn = np.broadcast_to(np.asarray(rn, dtype=float), shape)
    y_opt = np.broadcast_to(_complex("y_opt", y_opt), shape)
    if np.any(fmin < 1.0) or np.any(rn <= 0.0):
        raise TwoPortError("Fmin must be at least 0 dB and Rn positive")

    correlation = (fmin - 1.0) / 2.0
    noise = 4.0 * BOLTZMANN * T0 * _stack(rn, correlation - rn * np.conj(y_opt),
                                          correlation - rn * y_opt, rn * np.abs(y_opt) ** 2)
    return TwoPort(abcd, noise)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def noise_factor(two_port, z_source):
    """Noise factor with a source z_source at 290 K.

    The noise voltage v and current i at the input add to the source's own
    as v + Z_s i, so F = 1 + w^H C_A w / (4 k T0 Re Z_s) with w = [1, Z_s*].
    """
    z = _complex("z_source", z_source)
    if np.any(z.real <= 0.0):
        raise TwoPortError("the source resistance must be positive")
    z = np.broadcast_to(z, two_port.noise.shape[:-2])
    c = two_port.noise
    excess = (c[..., 0, 0] + c[..., 0, 1] * np.conj(z) + c[..., 1, 0] * z
              + c[..., 1, 1] * np.abs(z) ** 2)
    return 1.0 + excess.real / (4.0 * BOLTZMANN * T0 * z.real)


def noise_parameters(two_port):
    """Fmin (dB), Rn (ohm) and Y_opt (S) of a two-port's correlation matrix."""
    c = two_port.noise / (4.0 * BOLTZMANN * T0)
    rn = c[..., 0, 0].real
    if np.any(rn <= 0.0):
        raise TwoPortError("the two-port has no noise voltage, so Y_opt is undefined")
    ratio = c[..., 0, 1] / rn
    g_opt = np.sqrt(c[..., 1, 1].real / rn - ratio.imag ** 2)
    y_opt = g_opt + 1j * ratio.imag
    fmin = 1.0 + 2.0 * (c[..., 0, 1] + rn * np.conj(y_opt)).real
    return 10.0 * np.log10(fmin), rn, y_opt


def abcd_to_s(abcd, z1, z2):
    """S-parameters referred to real impedances z1 at port 1 and z2 at port 2."""
    abcd = _matrices("abcd", abcd)
    z1, z2 = float(z1), float(z2)
    if not (z1 > 0.0 and z2 > 0.0):
        raise TwoPortError("reference impedances must be real and positive")
    a, b, c, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]
    denominator = a * z2 + b + c * z1 * z2 + d * z1
    root = 2.0 * math.sqrt(z1 * z2)
    determinant = a * d - b * c
    return _stack((a * z2 + b - c * z1 * z2 - d * z1) / denominator, root * determinant / denominator,
                  root / denominator, (-a * z2 + b - c * z1 * z2 + d * z1) / denominator)


def s_to_abcd(s, z1, z2):
    """ABCD matrices of S-parameters referred to real z1 and z2."""
    s = _matrices("s", s)
    z1, z2 = float(z1), float(z2)
    if not (z1 > 0.0 and z2 > 0.0):
        raise TwoPortError("reference impedances must be real and positive")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    if np.any(s21 == 0.0):
        raise TwoPortError("S21 is zero, so the two-port has no ABCD form")
    half = 2.0 * s21
    return _stack(((1 + s11) * (1 - s22) + s12 * s21) * math.sqrt(z1 / z2) / half,
                  ((1 + s11) * (1 + s22) - s12 * s21) * math.sqrt(z1 * z2) / half,
                  ((1 - s11) * (1 - s22) - s12 * s21) / (half * math.sqrt(z1 * z2)),
                  ((1 - s11) * (1 + s22) + s12 * s21) * math.sqrt(z2 / z1) / half)
