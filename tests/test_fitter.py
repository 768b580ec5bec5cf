# ==============================================================================
# test_fitter.py  Tests of the source-pull noise-parameter fitter
# ==============================================================================

import csv
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sahna.fitter import RESIDUAL_DB, FitError, NoiseParameters, fit

CASES = Path(__file__).resolve().parent / "cases" / "fitter"


def load_generator():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TWO_PORTS = load_generator().TWO_PORTS


def load_case(name):
    path = CASES / f"{name}.csv"
    if not path.is_file():
        raise FileNotFoundError(path)
    rows = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    records = list(csv.DictReader(rows))
    if not records:
        raise ValueError(f"{path}: no rows")
    z_source = [complex(float(row["r_ohm"]), float(row["x_ohm"])) for row in records]
    nf_db = [float(row["nf_db"]) for row in records]
    return z_source, nf_db


def relative_error(value, exact):
    return abs(value - exact) / abs(exact)


# ------------------------------------------------------------------------------
# Clean sweeps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["clean_a", "clean_b"])
def test_clean_sweep_recovers_four_parameters(name):
    fmin_db, rn_ohm, y_opt = TWO_PORTS[name]
    result = fit(*load_case(name))

    assert relative_error(result.fmin_db, fmin_db) < 0.01
    assert relative_error(result.rn_ohm, rn_ohm) < 0.01
    assert relative_error(result.y_opt.real, y_opt.real) < 0.01
    assert relative_error(result.y_opt.imag, y_opt.imag) < 0.01


def test_two_clean_sweeps_are_told_apart():
    first = fit(*load_case("clean_a"))
    second = fit(*load_case("clean_b"))
    fmin_db, rn_ohm, y_opt = TWO_PORTS["clean_b"]

    assert relative_error(first.rn_ohm, rn_ohm) > 0.5
    assert relative_error(first.fmin_db, fmin_db) > 0.3
    assert np.sign(first.x_opt) != np.sign(second.x_opt)


@pytest.mark.parametrize("name, r_opt, x_opt", [("clean_a", 35.0, 20.0), ("clean_b", 80.0, -45.0)])
def test_optimum_impedance_and_reflection(name, r_opt, x_opt):
    result = fit(*load_case(name))
    z_opt = complex(r_opt, x_opt)

    assert result.r_opt == pytest.approx(r_opt, rel=1e-4)
    assert result.x_opt == pytest.approx(x_opt, rel=1e-4)
    assert result.z_opt == pytest.approx(z_opt, rel=1e-4)
    assert result.gamma_opt(50.0) == pytest.approx((z_opt - 50.0) / (z_opt + 50.0), abs=1e-5)
    assert result.gamma_opt(25.0) == pytest.approx((z_opt - 25.0) / (z_opt + 25.0), abs=1e-5)


@pytest.mark.parametrize("name", ["clean_a", "clean_b"])
def test_nf_at_optimum_is_fmin(name):
    result = fit(*load_case(name))

    assert result.nf_db(result.z_opt) == pytest.approx(result.fmin_db, abs=1e-12)
    assert result.nf_db(result.z_opt * 1.2) > result.fmin_db + 0.01
    assert result.nf_db(result.z_opt + 15j) > result.fmin_db + 0.01


@pytest.mark.parametrize("name", ["clean_a", "clean_b"])
def test_nf_reproduces_sweep(name):
    z_source, nf_db = load_case(name)
    result = fit(z_source, nf_db)

    assert np.allclose(result.nf_db(z_source), nf_db, atol=1e-5)
    assert isinstance(result.nf_db(z_source[0]), float)


def test_point_order_does_not_matter():
    z_source, nf_db = load_case("clean_a")
    forward = fit(z_source, nf_db)
    backward = fit(z_source[::-1], nf_db[::-1])

    assert backward.fmin_db == pytest.approx(forward.fmin_db, rel=1e-9)
    assert backward.rn_ohm == pytest.approx(forward.rn_ohm, rel=1e-9)
    assert backward.y_opt == pytest.approx(forward.y_opt, rel=1e-9)


def test_result_is_frozen():
    result = fit(*load_case("clean_a"))

    assert isinstance(result, NoiseParameters)
    with pytest.raises(AttributeError):
        result.rn_ohm = 1.0


# ------------------------------------------------------------------------------
# Residual limit
# ------------------------------------------------------------------------------

def alternating(size, amplitude):
    return amplitude * np.array([(-1.0) ** index for index in range(size)])


def test_small_misfit_is_accepted():
    z_source, nf_db = load_case("clean_a")
    fmin_db, rn_ohm, _ = TWO_PORTS["clean_a"]
    result = fit(z_source, np.array(nf_db) + alternating(len(nf_db), 0.4 * RESIDUAL_DB))

    assert relative_error(result.fmin_db, fmin_db) < 0.1
    assert relative_error(result.rn_ohm, rn_ohm) < 0.1


def test_large_misfit_is_rejected():
    z_source, nf_db = load_case("clean_a")
    with pytest.raises(FitError, match="residual"):
        fit(z_source, np.array(nf_db) + alternating(len(nf_db), 3.0 * RESIDUAL_DB))


# ------------------------------------------------------------------------------
# Rejected sets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize(
    "name, reason",
    [
        ("too_few",                 "at least 8"),
        ("duplicate",               "appears at points"),
        ("nonfinite",               "non-finite"),
        ("zero_resistance",         "resistance must be positive"),
        ("one_reactance",           "condition number"),
        ("one_circle",              "condition number"),
        ("shuffled",                "residual"),
        ("nonphysical_fmin",        "Fmin = "),
        ("nonphysical_rn",          "Rn = "),
        ("nonphysical_correlation", "4 Rn Gopt"),
    ],
)
def test_bad_case_is_rejected(name, reason):
    with pytest.raises(FitError, match=reason):
        fit(*load_case(name))


def test_imaginary_optimum_conductance_is_rejected():
    # Lane coefficients with Rn > 0 but C / Rn below Bopt^2
    z_source, _ = load_case("clean_a")
    y_source = 1.0 / np.array(z_source)
    g, b = y_source.real, y_source.imag
    factor = 2.0 + 10.0 * (g + b**2 / g) + 1.0e-3 / g - 0.4 * b / g
    with pytest.raises(FitError, match="Gopt"):
        fit(z_source, 10.0 * np.log10(factor))


def test_shuffled_case_is_a_permutation_of_clean():
    _, clean = load_case("clean_a")
    _, shuffled = load_case("shuffled")

    assert sorted(shuffled) == sorted(clean)
    assert shuffled != clean


def test_lengths_that_differ_are_rejected():
    z_source, nf_db = load_case("clean_a")
    with pytest.raises(FitError, match="source impedances for"):
        fit(z_source, nf_db[:-1])
    with pytest.raises(FitError, match="source impedances for"):
        fit(z_source[:-1], nf_db)


@pytest.mark.parametrize("column", ["z_source", "nf_db"])
def test_infinite_value_is_rejected(column):
    z_source, nf_db = load_case("clean_a")
    if column == "z_source":
        z_source[2] = complex(math.inf, 0.0)
    else:
        nf_db[2] = -math.inf
    with pytest.raises(FitError, match="non-finite"):
        fit(z_source, nf_db)


def test_negative_resistance_is_rejected():
    z_source, nf_db = load_case("clean_a")
    z_source[4] = complex(-z_source[4].real, z_source[4].imag)
    with pytest.raises(FitError, match="resistance must be positive"):
        fit(z_source, nf_db)


def test_garbled_input_is_rejected():
    z_source, nf_db = load_case("clean_a")
    garbled = [str(value) for value in nf_db]
    garbled[3] = "1.2x"
    with pytest.raises(FitError, match="not numbers"):
        fit(z_source, garbled)


def test_empty_input_is_rejected():
    with pytest.raises(FitError):
        fit([], [])
    with pytest.raises(FitError):
        fit(None, None)


def test_fit_error_is_a_value_error():
    assert issubclass(FitError, ValueError)


def test_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        load_case("no_such_case")
