# ==============================================================================
# test_mirror.py  Core current ratio, Tian loop gain and the mirror post script
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from sahna.mirror import DESIGN_RATIO, margins, ratio, read_loop, read_operating_point, tian
from sahna.tables import TableError
from posts import figures_of, run_post as run_script
from table_files import write_table

ROOT = Path(__file__).resolve().parents[1]
MIRROR_POST = ROOT / "benches" / "mirror_post.py"
MIRROR_DECK = ROOT / "benches" / "mirror.sp"
FREQUENCY_HZ = np.logspace(3, 11, 161)


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

def transconductor_loop(frequency_hz, gm=2e-3, source_ohm=50e3, source_f=1e-12, load_f=20e-15):
    """Probe readings of a transconductor whose input and output are one node.

    The source side is the transconductor's output with R in parallel with C,
    the load side its input capacitance. Closed, the node's loop gain is
    gm Zs Zl / (Zs + Zl).
    """
    s = 2j * math.pi * np.asarray(frequency_hz)
    source_z = source_ohm / (1 + s * source_ohm * source_f)
    load_z = 1 / (s * load_f)

    # voltage run: load = source + 1, source = -Zs (gm + 1/Zl) load
    load_v = 1 / (1 + source_z * (gm + 1 / load_z))
    source_v = load_v - 1

    # current run: 1 A into the load side, node voltage v, probe current into the source side
    node_v = 1 / (1 / source_z + 1 / load_z + gm)
    probe_i = node_v / source_z + gm * node_v
    return source_v, load_v, probe_i, gm * source_z * load_z / (source_z + load_z)


def two_pole(frequency_hz, dc_gain, first_hz, second_hz):
    f = np.asarray(frequency_hz)
    return dc_gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))


def two_pole_crossing(dc_gain, first_hz, second_hz):
    """Unity frequency and phase margin of two_pole, from the quadratic in f^2."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    c = 1 - dc_gain ** 2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))
    return unity, margin


# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------

def test_ratio_on_design():
    result = ratio(6.4e-3, 100e-6)
    assert result.core_ma == pytest.approx(6.4, abs=1e-12)
    assert result.reference_ua == pytest.approx(100, abs=1e-9)
    assert result.ratio == pytest.approx(64, abs=1e-9)
    assert result.error_pct == pytest.approx(0, abs=1e-9)
    assert DESIGN_RATIO == 64


@pytest.mark.parametrize("core_a, error", [(7.04e-3, 10.0), (5.76e-3, 10.0), (6.72e-3, 5.0)])
def test_ratio_error_either_side(core_a, error):
    assert ratio(core_a, 100e-6).error_pct == pytest.approx(error, abs=1e-9)


def test_ratio_swapped_currents():
    # the reference over the core is 1/64, an error near 100%
    assert ratio(100e-6, 6.4e-3).error_pct == pytest.approx(100 * (1 - 1 / 64 ** 2), abs=1e-9)


@pytest.mark.parametrize("core_a, reference_a", [(0, 1e-4), (6.4e-3, 0), (-6.4e-3, 1e-4),
                                                 (math.nan, 1e-4), (6.4e-3, math.inf)])
def test_ratio_rejects_bad_currents(core_a, reference_a):
    with pytest.raises(ValueError):
        ratio(core_a, reference_a)


# ------------------------------------------------------------------------------
# Tian's method
# ------------------------------------------------------------------------------

def test_tian_recovers_loop_gain():
    source_v, load_v, probe_i, expected = transconductor_loop(FREQUENCY_HZ)
    gain = tian(source_v, load_v, probe_i)
    assert np.allclose(gain, expected, rtol=1e-9, atol=0)
    assert gain[0].real == pytest.approx(2e-3 * 50e3, rel=1e-6)


def test_tian_sign_of_probe_current():
    source_v, load_v, probe_i, expected = transconductor_loop(FREQUENCY_HZ)
    wrong = tian(source_v, load_v, -probe_i)
    assert not np.allclose(wrong, expected, rtol=0.1)


def test_tian_with_loaded_break():
    # a heavy load on the break: the voltage run alone reads far above the loop gain
    source_v, load_v, probe_i, expected = transconductor_loop(FREQUENCY_HZ[:5], gm=40e-6,
                                                              source_ohm=50e3, load_f=1e-6)
    gain = tian(source_v, load_v, probe_i)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert not np.allclose(-source_v / load_v, expected, rtol=0.1)


@pytest.mark.parametrize("change", ["length", "nan", "silent"])
def test_tian_rejects_bad_vectors(change):
    source_v, load_v, probe_i, _ = transconductor_loop(FREQUENCY_HZ)
    if change == "length":
        probe_i = probe_i[:-1]
    elif change == "nan":
        source_v = source_v.copy()
        source_v[3] = np.nan
    else:
        load_v = np.zeros_like(load_v)
    with pytest.raises(ValueError):
        tian(source_v, load_v, probe_i)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dc_gain, first_hz, second_hz", [(1000, 1e3, 1e7), (200, 1e5, 2e7)])
def test_margin_of_two_poles(dc_gain, first_hz, second_hz):
    frequency = np.logspace(2, 10, 401)
    unity, margin = two_pole_crossing(dc_gain, first_hz, second_hz)
    result = margins(frequency, two_pole(frequency, dc_gain, first_hz, second_hz))
    assert result.unity_gain_hz == pytest.approx(unity, rel=2e-3)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.2)
    low = abs(two_pole(frequency[:1], dc_gain, first_hz, second_hz)[0])
    assert result.dc_gain_db == pytest.approx(20 * math.log10(low), abs=1e-9)
    assert result.crossings == 1


def test_margin_of_one_pole():
    frequency = np.logspace(2, 10, 401)
    result = margins(frequency, 100 / (1 + 1j * frequency / 1e4))
    assert result.unity_gain_hz == pytest.approx(1e4 * math.sqrt(100 ** 2 - 1), rel=2e-3)
    assert result.phase_margin_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))),
                                                    abs=0.2)


@pytest.mark.parametrize("swap", [False, True])
def test_margin_takes_least_crossing(swap):
    # two downward crossings, at 20 and 60 degrees of margin, in either order
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    magnitude = np.array([10.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    first, second = (-160.0, -120.0) if not swap else (-120.0, -160.0)
    phase = np.array([0.0, first, first, second, second, second])
    result = margins(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert result.crossings == 2
    assert result.phase_margin_deg == pytest.approx(20, abs=1e-9)
    expected_hz = math.sqrt(2 * 3) if not swap else math.sqrt(4 * 5)
    assert result.unity_gain_hz == pytest.approx(expected_hz, rel=1e-9)


def test_margin_unwraps_phase():
    # a phase past -180 degrees at the crossing gives a negative margin, not 340 degrees
    frequency = np.logspace(0, 4, 41)
    gain = 1e3 * np.exp(-1j * np.radians(60 * np.log10(frequency))) / (1 + (frequency / 1e2) ** 2)
    result = margins(frequency, gain)
    assert result.phase_margin_deg < 0


@pytest.mark.parametrize("case", ["positive", "low", "no_crossing", "falling", "short"])
def test_margin_rejects(case):
    frequency = np.logspace(2, 10, 101)
    gain = two_pole(frequency, 1000, 1e3, 1e7)
    if case == "positive":
        gain = -gain
    elif case == "low":
        gain = gain / 1e4
    elif case == "no_crossing":
        gain = two_pole(frequency, 1e9, 1e3, 1e12)
    elif case == "falling":
        frequency = frequency[::-1]
    else:
        frequency, gain = frequency[:1], gain[:1]
    with pytest.raises(ValueError):
        margins(frequency, gain)


# ------------------------------------------------------------------------------
# Tables and the post script
# ------------------------------------------------------------------------------

def write_bench_tables(folder, core_a=6.3e-3, reference_a=100e-6, frequency=FREQUENCY_HZ):
    write_table(folder / "mirror_op.txt", {"v(vdd)": [1.8], "core_a": [core_a], "reference_a": [reference_a],
                                           "headroom_v": [0.36]})
    source_v, load_v, probe_i, expected = transconductor_loop(frequency)
    write_table(folder / "mirror_voltage.txt", {
        "frequency": frequency, "source_re": source_v.real, "source_im": source_v.imag,
        "load_re": load_v.real, "load_im": load_v.imag})
    write_table(folder / "mirror_current.txt", {
        "frequency": frequency, "probe_re": probe_i.real, "probe_im": probe_i.imag})
    return expected


def test_read_tables(tmp_path):
    expected = write_bench_tables(tmp_path)
    assert read_operating_point(tmp_path / "mirror_op.txt") == pytest.approx((6.3e-3, 100e-6, 0.36), rel=1e-9)
    frequency, gain = read_loop(tmp_path / "mirror_voltage.txt", tmp_path / "mirror_current.txt")
    assert np.allclose(frequency, FREQUENCY_HZ, rtol=1e-9)
    assert np.allclose(gain, expected, rtol=1e-8)


def test_read_loop_other_grid(tmp_path):
    write_bench_tables(tmp_path)
    source_v, load_v, probe_i, _ = transconductor_loop(FREQUENCY_HZ * 1.01)
    write_table(tmp_path / "mirror_current.txt", {
        "frequency": FREQUENCY_HZ * 1.01, "probe_re": probe_i.real, "probe_im": probe_i.imag})
    with pytest.raises(ValueError, match="different frequency grids"):
        read_loop(tmp_path / "mirror_voltage.txt", tmp_path / "mirror_current.txt")


def test_read_operating_point_garbled(tmp_path):
    (tmp_path / "mirror_op.txt").write_text(" core_a reference_a headroom_v\n 6.3e-3 abc 0.36\n")
    with pytest.raises(TableError):
        read_operating_point(tmp_path / "mirror_op.txt")


def run_post(folder):
    return run_script(MIRROR_POST, folder)


def test_post_figures(tmp_path):
    frequency = np.logspace(3, 11, 161)
    expected = write_bench_tables(tmp_path, frequency=frequency)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert list(figures)[:7] == ["core_ma", "reference_ua", "ratio", "ratio_error_pct", "headroom_v",
                                 "phase_margin_deg", "unity_gain_mhz"]
    assert float(figures["headroom_v"]) == pytest.approx(0.36, rel=1e-9)
    assert float(figures["core_ma"]) == pytest.approx(6.3, rel=1e-9)
    assert float(figures["ratio"]) == pytest.approx(63, rel=1e-9)
    assert float(figures["ratio_error_pct"]) == pytest.approx(100 / 64, rel=1e-6)

    # the node's gain falls at 20 dB a decade through unity, so near 90 degrees
    dense = np.logspace(3, 11, 8001)
    magnitude = np.abs(transconductor_loop(dense)[3])
    unity = dense[np.argmax(magnitude < 1)]
    assert float(figures["unity_gain_mhz"]) == pytest.approx(unity / 1e6, rel=5e-3)
    assert 85 < float(figures["phase_margin_deg"]) < 95
    assert float(figures["loop_dc_gain_db"]) == pytest.approx(20 * math.log10(abs(expected[0])), abs=1e-6)


@pytest.mark.parametrize("name", ["mirror_op.txt", "mirror_voltage.txt", "mirror_current.txt"])
def test_post_missing_file(tmp_path, name):
    write_bench_tables(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_post_without_directory():
    result = run_post(None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_deck_writes_what_the_post_reads():
    deck = MIRROR_DECK.read_text()
    assert re.search(r"(?m)^wrdata mirror_op\.txt core_a reference_a headroom_v$", deck)
    assert re.search(r"(?m)^wrdata mirror_voltage\.txt source_re source_im load_re load_im$", deck)
    assert re.search(r"(?m)^wrdata mirror_current\.txt probe_re probe_im$", deck)
    assert "v(xdut.xbias.g)" in deck and "v(xdut.xbias.gm)" in deck
    assert re.search(r"(?m)^iloop\s+0\s+xdut\.xbias\.gm\s", deck)
    bias = (ROOT / "circuits" / "bias.sp").read_text()
    assert re.search(r"(?m)^vloop\s+gm\s+g\s+0$", bias)

