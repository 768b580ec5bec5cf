# ==============================================================================
# test_stability.py  Rollett K, |Delta| and the stability post script
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sahna.stability import COLUMNS, from_table, rollett, summarise

ROOT = Path(__file__).resolve().parents[1]
STABILITY_POST = ROOT / "benches" / "stability_post.py"
FREQUENCY_HZ = np.logspace(8, 10, 41)


# ------------------------------------------------------------------------------
# Known two-ports
# ------------------------------------------------------------------------------

def test_matched_attenuator():
    # 6.02 dB pad, S21 = S12 = 0.5
    k, delta = rollett([0], [0.5], [0.5], [0])
    assert delta[0] == pytest.approx(0.25, abs=1e-12)
    assert k[0] == pytest.approx((1 + 0.5 ** 4) / (2 * 0.25), abs=1e-12)
    assert k[0] == pytest.approx(2.125, abs=1e-12)


def test_hand_computed_complex():
    # Delta = (0.3 + 0.4j)(0.6j) - 0.2 = -0.44 + 0.18j
    k, delta = rollett([0.3 + 0.4j], [0.1], [2.0], [0.6j])
    assert delta[0] == pytest.approx(math.sqrt(0.226), abs=1e-12)
    assert k[0] == pytest.approx(0.616 / 0.4, abs=1e-12)


def test_potentially_unstable():
    # Delta = 0.25 - 0.9, a plus sign would give 1.15
    k, delta = rollett([0.5], [0.3], [3.0], [0.5])
    assert delta[0] == pytest.approx(0.65, abs=1e-12)
    assert k[0] == pytest.approx(0.9225 / 1.8, abs=1e-12)
    assert k[0] < 1


def test_phase_of_transfer_matters():
    k_plus, delta_plus = rollett([0.5], [0.3j], [3.0j], [0.5])
    assert delta_plus[0] == pytest.approx(1.15, abs=1e-12)
    assert k_plus[0] == pytest.approx((0.5 + 1.15 ** 2) / 1.8, abs=1e-12)


def test_arrays_keep_order():
    k, delta = rollett([0, 0.5], [0.5, 0.3], [0.5, 3.0], [0, 0.5])
    assert k == pytest.approx([2.125, 0.5125], abs=1e-12)
    assert delta == pytest.approx([0.25, 0.65], abs=1e-12)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unilateral_raises():
    with pytest.raises(ValueError, match="S12 S21"):
        rollett([0.2, 0.2], [0.01, 0.0], [4.0, 4.0], [0.3, 0.3])


@pytest.mark.parametrize("arguments", [
    ([0.1, 0.2], [0.1], [2.0], [0.3]),
    ([0.1], [0.1], [2.0, 1.0], [0.3, 0.2]),
    ([math.nan], [0.1], [2.0], [0.3]),
    ([0.1], [complex(0.1, math.inf)], [2.0], [0.3]),
    ([], [], [], []),
])
def test_bad_arrays_raise(arguments):
    with pytest.raises(ValueError):
        rollett(*arguments)


# ------------------------------------------------------------------------------
# Summary over codes
# ------------------------------------------------------------------------------

def two_port(k_dip_at=None, delta_peak_at=None):
    """Attenuator sweep with an optional low-K point and high-Delta point."""
    points = FREQUENCY_HZ.size
    parameters = {
        "s11": np.zeros(points, dtype=complex),
        "s12": np.full(points, 0.5, dtype=complex),
        "s21": np.full(points, 0.5, dtype=complex),
        "s22": np.zeros(points, dtype=complex),
    }
    if k_dip_at is not None:
        # K = 0.5125, |Delta| = 0.65
        parameters["s11"][k_dip_at] = 0.5
        parameters["s22"][k_dip_at] = 0.5
        parameters["s12"][k_dip_at] = 0.3
        parameters["s21"][k_dip_at] = 3.0
    if delta_peak_at is not None:
        # S11 = S22 = 0.9j, |Delta| = 0.81 + 0.25, K = (1 + 1.06^2 - 1.62) / 0.5
        parameters["s11"][delta_peak_at] = 0.9j
        parameters["s22"][delta_peak_at] = 0.9j
    return FREQUENCY_HZ.copy(), parameters


@pytest.mark.parametrize("swap", [False, True])
def test_summary_picks(swap):
    first, second = (3, 5) if not swap else (5, 3)
    sweeps = {
        first:  two_port(k_dip_at=7),
        second: two_port(delta_peak_at=30),
    }
    summary = summarise(sweeps)
    assert summary.k_min == pytest.approx(0.5125, abs=1e-12)
    assert summary.k_min_code == first
    assert summary.k_min_hz == pytest.approx(FREQUENCY_HZ[7], rel=1e-12)
    assert summary.delta_max == pytest.approx(1.06, abs=1e-12)
    assert summary.delta_max_code == second
    assert summary.delta_max_hz == pytest.approx(FREQUENCY_HZ[30], rel=1e-12)


def test_summary_points_apart_in_one_code():
    summary = summarise({4: two_port(k_dip_at=7, delta_peak_at=30)})
    assert summary.k_min_code == summary.delta_max_code == 4
    assert summary.k_min_hz == pytest.approx(FREQUENCY_HZ[7], rel=1e-12)
    assert summary.delta_max_hz == pytest.approx(FREQUENCY_HZ[30], rel=1e-12)


@pytest.mark.parametrize("index", [0, 40])
def test_summary_finds_sweep_ends(index):
    summary = summarise({0: two_port(), 1: two_port(k_dip_at=index, delta_peak_at=None)})
    assert summary.k_min_code == 1
    assert summary.k_min_hz == pytest.approx(FREQUENCY_HZ[index], rel=1e-12)
    assert summary.delta_max == pytest.approx(0.65, abs=1e-12)


def test_summary_tie_goes_to_first():
    summary = summarise({2: two_port(), 6: two_port()})
    assert summary.k_min == pytest.approx(2.125, abs=1e-12)
    assert summary.k_min_code == 2
    assert summary.k_min_hz == FREQUENCY_HZ[0]


def test_summary_bad_input():
    frequency, parameters = two_port()
    with pytest.raises(ValueError):
        summarise({})
    with pytest.raises(ValueError):
        summarise({0: (frequency[:-1], parameters)})
    with pytest.raises(ValueError):
        summarise({0: (frequency, {name: parameters[name] for name in ("s11", "s21", "s22")})})
    parameters["s12"][4] = 0
    with pytest.raises(ValueError, match="code 0"):
        summarise({0: (frequency, parameters)})


def test_from_table():
    table = {name: [0.0, 0.0] for name in COLUMNS}
    table["frequency"] = [1e8, 1e9]
    table["s12_re"] = [0.5, 0.3]
    table["s21_im"] = [0.5, 3.0]
    frequency, parameters = from_table(table)
    assert list(frequency) == [1e8, 1e9]
    assert parameters["s12"][1] == 0.3
    assert parameters["s21"][1] == 3.0j
    del table["s22_im"]
    with pytest.raises(ValueError):
        from_table(table)


# ------------------------------------------------------------------------------
# Post-processing script
# ------------------------------------------------------------------------------

def write_tables(directory, sweeps):
    header = " " + " ".join(COLUMNS)
    for code, (frequency, parameters) in sweeps.items():
        lines = [header]
        for index, hertz in enumerate(frequency):
            values = [hertz]
            for name in ("s11", "s12", "s21", "s22"):
                values += [parameters[name][index].real, parameters[name][index].imag]
            lines.append(" " + " ".join(f"{value:.8e}" for value in values))
        (directory / f"stab_c{code}.txt").write_text("\n".join(lines) + "\n")


def eight_codes():
    sweeps = {code: two_port() for code in range(8)}
    sweeps[6] = two_port(k_dip_at=12)
    sweeps[1] = two_port(delta_peak_at=33)
    return sweeps


def run_post(directory):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(STABILITY_POST)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_post_figures(tmp_path):
    write_tables(tmp_path, eight_codes())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["k_min", "delta_max", "k_min_code", "k_min_ghz",
                             "delta_max_code", "delta_max_ghz"]
    assert float(figures["k_min"]) == pytest.approx(0.5125, abs=1e-6)
    assert float(figures["delta_max"]) == pytest.approx(1.06, abs=1e-6)
    assert figures["k_min_code"] == "6"
    assert figures["delta_max_code"] == "1"
    assert float(figures["k_min_ghz"]) == pytest.approx(FREQUENCY_HZ[12] / 1e9, rel=1e-6)
    assert float(figures["delta_max_ghz"]) == pytest.approx(FREQUENCY_HZ[33] / 1e9, rel=1e-6)


def test_post_missing_file(tmp_path):
    write_tables(tmp_path, eight_codes())
    (tmp_path / "stab_c7.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stab_c7.txt" in result.stderr
    assert result.stdout == ""


def test_post_garbled_file(tmp_path):
    write_tables(tmp_path, eight_codes())
    path = tmp_path / "stab_c4.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stab_c4.txt" in result.stderr


def test_post_unilateral_file(tmp_path):
    sweeps = eight_codes()
    sweeps[2][1]["s12"][5] = 0
    write_tables(tmp_path, sweeps)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "code 2" in result.stderr


def test_post_unset_directory():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_figure_numbers(capsys):
    from sahna.report import print_figures
    print_figures([("k_min", 1.2345678901234), ("k_min_code", 7), ("delta_max", math.nan)])
    assert capsys.readouterr().out.split("\n")[:3] == ["k_min = 1.23456789", "k_min_code = 7", "delta_max = nan"]
