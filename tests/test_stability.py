# ==============================================================================
# test_stability.py  Rollett K, |Delta| and the stability post script
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from sahna.stability import (CASES, COLUMNS, GRID_HZ, PAIRS, StabilitySummary, check_changed,
                             coupling_limit, from_table, on_grid, read_sweep, rollett, summarise,
                             summarise_cases)
from posts import figures_of, run_post as run_script

ROOT = Path(__file__).resolve().parents[1]
STABILITY_POST = ROOT / "benches" / "stability_post.py"
STABILITY_DECK = ROOT / "benches" / "stability.sp"
FREQUENCY_HZ = GRID_HZ.copy()
LAST = FREQUENCY_HZ.size - 1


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

def two_port(k_dip_at=None, delta_peak_at=None, reflection=0.0):
    """Attenuator sweep with an optional low-K point and high-Delta point.

    With reflection 0.1 on both ports the plain points have |Delta| = 0.24 and
    K = 1.0376 / 0.5.
    """
    points = FREQUENCY_HZ.size
    parameters = {
        "s11": np.full(points, reflection, dtype=complex),
        "s12": np.full(points, 0.5, dtype=complex),
        "s21": np.full(points, 0.5, dtype=complex),
        "s22": np.full(points, reflection, dtype=complex),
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


@pytest.mark.parametrize("index", [0, LAST])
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
# Sweep grid
# ------------------------------------------------------------------------------

def test_grid_is_forty_points_a_decade():
    assert GRID_HZ.size == 81
    assert GRID_HZ[0] == pytest.approx(1e8, rel=1e-12)
    assert GRID_HZ[40] == pytest.approx(1e9, rel=1e-12)
    assert GRID_HZ[-1] == pytest.approx(1e10, rel=1e-12)
    assert list(on_grid(GRID_HZ * (1 + 1e-9))) == pytest.approx(list(GRID_HZ), rel=1e-8)


@pytest.mark.parametrize("frequency", [
    GRID_HZ[:1],
    GRID_HZ[:-1],
    GRID_HZ[1:],
    np.logspace(8, 10, 41),
    np.logspace(8, 10.1, 81),
    GRID_HZ * 1.001,
    np.append(GRID_HZ, 1.1e10),
])
def test_grid_rejects(frequency):
    with pytest.raises(ValueError):
        on_grid(frequency)


# ------------------------------------------------------------------------------
# Coupled cases
# ------------------------------------------------------------------------------

def test_cases_known_order():
    assert [(case.number, case.pair, case.coefficient) for case in CASES] == [
        (1, "kgd", 0.02), (2, "kgd", -0.02), (3, "kcd", 0.02),
        (4, "kcd", -0.02), (5, "kgc", 0.02), (6, "kgc", -0.02)]
    assert CASES[1].table(3) == "stab_c3_kgd-0.02.txt"
    assert CASES[4].table(0) == "stab_c0_kgc0.02.txt"
    assert PAIRS["kcd"] == ("xlc", "xld")


def test_deck_couples_the_cases():
    # the post finds its tables by the deck's element names and coefficients
    deck = STABILITY_DECK.read_text()
    assert "foreach pair kgd kcd kgc" in deck
    assert "foreach coefficient 0.02 -0.02" in deck
    assert "wrdata stab_c{$k}_{$pair}{$coefficient}.txt" in deck
    for pair, (first, second) in PAIRS.items():
        assert re.search(rf"(?m)^{pair}\s+l\.xdut\.{first}\.lcoil\s+l\.xdut\.{second}\.lcoil\s+0$", deck)


def summary(k_min, delta_max, code=0, k_hz=1e9, delta_hz=1e8):
    return StabilitySummary(k_min, code, k_hz, delta_max, code, delta_hz)


@pytest.mark.parametrize("swap", [False, True])
def test_cases_worst(swap):
    summaries = {2: summary(1.19, 0.95, code=0, k_hz=1.58e9),
                 4: summary(3.10, 0.91, code=7, delta_hz=2e8),
                 6: summary(1.45, 0.97, code=5, k_hz=2.2e9, delta_hz=3e8)}
    if swap:
        summaries = dict(reversed(summaries.items()))
    worst = summarise_cases(summaries)
    assert (worst.k_min, worst.k_min_case, worst.k_min_code, worst.k_min_hz) == (1.19, 2, 0, 1.58e9)
    assert (worst.delta_max, worst.delta_max_case, worst.delta_max_code, worst.delta_max_hz) == \
        (0.97, 6, 5, 3e8)


def test_cases_tie_goes_to_first():
    worst = summarise_cases({5: summary(1.5, 0.9, code=1), 3: summary(1.5, 0.9, code=2)})
    assert worst.k_min_case == worst.delta_max_case == 5


def test_cases_bad_input():
    with pytest.raises(ValueError):
        summarise_cases({})


def test_changed_sweep():
    reference = two_port()
    check_changed(reference, two_port(reflection=0.1), "case")
    with pytest.raises(ValueError, match="not applied"):
        check_changed(reference, two_port(), "case")


# ------------------------------------------------------------------------------
# Coupling limit
# ------------------------------------------------------------------------------

def steps(passing):
    """Summaries of steps of 0.01, stable where passing says so."""
    return {round(0.01 * (index + 1), 2): summary(1.5 if good else 0.8, 0.9)
            for index, good in enumerate(passing)}


def test_limit_known():
    assert coupling_limit(steps([True, True, True, False, False])) == (0.03, 0.04)


def test_limit_first_step_fails():
    assert coupling_limit(steps([False, True])) == (0.0, 0.01)


def test_limit_none_fails():
    assert coupling_limit(steps([True] * 10)) == (0.1, None)


def test_limit_stops_at_first_failure():
    # stable again above the failure does not count
    assert coupling_limit(steps([True, False, True, True])) == (0.01, 0.02)


def test_limit_unsorted_and_delta():
    summaries = {0.03: summary(1.5, 1.02), 0.01: summary(1.5, 0.9), 0.02: summary(1.5, 0.99)}
    assert coupling_limit(summaries) == (0.02, 0.03)
    # K exactly 1 is not above 1
    assert coupling_limit({0.01: summary(1.0, 0.5)}) == (0.0, 0.01)


def test_limit_bad_input():
    with pytest.raises(ValueError):
        coupling_limit({})
    with pytest.raises(ValueError):
        coupling_limit({0.0: summary(1.5, 0.9)})


# ------------------------------------------------------------------------------
# Post-processing script
# ------------------------------------------------------------------------------

def write_table(path, frequency, parameters):
    lines = [" " + " ".join(COLUMNS)]
    for index, hertz in enumerate(frequency):
        values = [hertz]
        for name in ("s11", "s12", "s21", "s22"):
            values += [parameters[name][index].real, parameters[name][index].imag]
        lines.append(" " + " ".join(f"{value:.10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_tables(directory, sweeps, coupled=None):
    for code, (frequency, parameters) in sweeps.items():
        write_table(directory / f"stab_c{code}.txt", frequency, parameters)
    for case in CASES:
        for code in sweeps:
            frequency, parameters = (coupled or {}).get((case.number, code), two_port(reflection=0.1))
            write_table(directory / case.table(code), frequency, parameters)


def eight_codes():
    sweeps = {code: two_port() for code in range(8)}
    sweeps[6] = two_port(k_dip_at=12)
    sweeps[1] = two_port(delta_peak_at=33)
    return sweeps


def mild_dip(index):
    """Reflection 0.1 sweep with K = 1.4761 / 1.8 at one point."""
    frequency, parameters = two_port(reflection=0.1)
    parameters["s11"][index] = parameters["s22"][index] = 0.3
    parameters["s12"][index], parameters["s21"][index] = 0.3, 3.0
    return frequency, parameters


def coupled_cases(swap):
    """A deep K dip and a |Delta| peak in two cases, and a milder dip in a third."""
    deep, mild = (2, 5) if not swap else (5, 2)
    return {
        (deep, 3): two_port(k_dip_at=20, reflection=0.1),
        (mild, 0): mild_dip(60),
        (4, 7):    two_port(delta_peak_at=50, reflection=0.1),
    }, deep

def run_post(directory):
    return run_script(STABILITY_POST, directory)


def test_post_figures(tmp_path):
    write_tables(tmp_path, eight_codes())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures)[:6] == ["k_min", "delta_max", "k_min_code", "k_min_ghz",
                                 "delta_max_code", "delta_max_ghz"]
    assert float(figures["k_min"]) == pytest.approx(0.5125, abs=1e-6)
    assert float(figures["delta_max"]) == pytest.approx(1.06, abs=1e-6)
    assert figures["k_min_code"] == "6"
    assert figures["delta_max_code"] == "1"
    assert float(figures["k_min_ghz"]) == pytest.approx(FREQUENCY_HZ[12] / 1e9, rel=1e-6)
    assert float(figures["delta_max_ghz"]) == pytest.approx(FREQUENCY_HZ[33] / 1e9, rel=1e-6)

    # coupled cases are all the plain reflection 0.1 sweep
    assert float(figures["k_coupled_min"]) == pytest.approx(1.0376 / 0.5, abs=1e-6)
    assert float(figures["delta_coupled_max"]) == pytest.approx(0.24, abs=1e-6)
    assert figures["k_coupled_case"] == figures["delta_coupled_case"] == "1"
    assert float(figures["case2_coefficient"]) == -0.02


@pytest.mark.parametrize("swap", [False, True])
def test_post_coupled_worst(tmp_path, swap):
    coupled, deep = coupled_cases(swap)
    write_tables(tmp_path, eight_codes(), coupled)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)

    # uncoupled figures do not see the coupled tables
    assert float(figures["k_min"]) == pytest.approx(0.5125, abs=1e-6)
    assert figures["k_min_code"] == "6"

    assert float(figures["k_coupled_min"]) == pytest.approx(0.5125, abs=1e-6)
    assert figures["k_coupled_case"] == str(deep)
    assert figures["k_coupled_code"] == "3"
    assert float(figures["k_coupled_ghz"]) == pytest.approx(FREQUENCY_HZ[20] / 1e9, rel=1e-6)
    assert float(figures["delta_coupled_max"]) == pytest.approx(1.06, abs=1e-6)
    assert figures["delta_coupled_case"] == "4"
    assert figures["delta_coupled_code"] == "7"
    assert float(figures["delta_coupled_ghz"]) == pytest.approx(FREQUENCY_HZ[50] / 1e9, rel=1e-6)

    mild = 7 - deep
    assert float(figures[f"case{mild}_k_min"]) == pytest.approx(1.4761 / 1.8, abs=1e-6)
    assert figures[f"case{mild}_k_code"] == "0"
    assert float(figures[f"case{mild}_k_ghz"]) == pytest.approx(FREQUENCY_HZ[60] / 1e9, rel=1e-6)


@pytest.mark.parametrize("name", ["stab_c7.txt", "stab_c7_kcd-0.02.txt", "stab_c0_kgd0.02.txt"])
def test_post_missing_file(tmp_path, name):
    write_tables(tmp_path, eight_codes())
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["stab_c4.txt", "stab_c4_kgc-0.02.txt"])
def test_post_garbled_file(tmp_path, name):
    write_tables(tmp_path, eight_codes())
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


@pytest.mark.parametrize("name", ["stab_c0.txt", "stab_c5_kcd0.02.txt"])
@pytest.mark.parametrize("rows", [1, 80])
def test_post_truncated_file(tmp_path, name, rows):
    # one row at 0.1 GHz once gave k_min = 14341.85 and exit 0
    write_tables(tmp_path, eight_codes())
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:rows + 1]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_post_coupling_not_applied(tmp_path):
    sweeps = eight_codes()
    write_tables(tmp_path, sweeps, {(3, 2): sweeps[2]})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "stab_c2_kcd0.02.txt" in result.stderr


def test_post_unilateral_file(tmp_path):
    sweeps = eight_codes()
    sweeps[2][1]["s12"][5] = 0
    write_tables(tmp_path, sweeps)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "code 2" in result.stderr


def test_post_unilateral_coupled(tmp_path):
    frequency, parameters = two_port(reflection=0.1)
    parameters["s21"][9] = 0
    write_tables(tmp_path, eight_codes(), {(6, 1): (frequency, parameters)})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "case 6: code 1" in result.stderr


def test_post_unset_directory():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_read_sweep(tmp_path):
    frequency, parameters = two_port(k_dip_at=3)
    write_table(tmp_path / "stab.txt", frequency, parameters)
    read_frequency, read_parameters = read_sweep(tmp_path / "stab.txt")
    assert read_frequency == pytest.approx(list(GRID_HZ), rel=1e-9)
    assert read_parameters["s21"][3] == 3.0


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_figure_numbers(capsys):
    from sahna.report import print_figures
    print_figures([("k_min", 1.2345678901234), ("k_min_code", 7), ("delta_max", math.nan)])
    assert capsys.readouterr().out.split("\n")[:3] == ["k_min = 1.23456789", "k_min_code = 7", "delta_max = nan"]
