# ==============================================================================
# test_compression.py  Tests of the P1dB and off-switch margin arithmetic
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sahna.compression import (compression_point, gain_db, lowest_node_voltage, node_move_level,
                               switch_margin)

LEVELS = np.arange(-20.0, 1.0)


def knee(p1db):
    return p1db - 10 * math.log10(10 ** 0.1 - 1)


def soft_gain(p1db, small=12.0):
    """Gain that falls as 10 log10(1 + P/P_k), 1 dB below small at p1db."""
    return small - 10 * np.log10(1 + 10 ** ((LEVELS - knee(p1db)) / 10))


def node_curve(move_level, idle=1.8, slope=0.05):
    """Node mean that is flat, then falls slope V/dB from 0.1 V above move_level."""
    start = move_level - 0.1 / slope
    return idle - slope * np.clip(LEVELS - start, 0.0, None)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_gain_hand_computed():
    # 0.2 V peak into 200 ohm is 0.1 mW, -10 dBm, so -20 dBm in is 10 dB of gain
    gain = gain_db([-20.0, -10.0], [0.2, 0.4])
    assert gain == pytest.approx([10.0, 6.0206], abs=1e-4)


@pytest.mark.parametrize("p1db", [-8.4, -3.0, -14.7])
def test_compression_point_of_known_curve(p1db):
    # the gain at -20 dBm is already down by x0 = 10 log10(1 + P0/P_k), so the
    # point 1 dB below it is where 1 + P/P_k = 10^0.1 (1 + P0/P_k)
    gain = soft_gain(p1db)
    ratio = 10 ** ((LEVELS[0] - knee(p1db)) / 10)
    exact = knee(p1db) + 10 * math.log10(10 ** 0.1 * (1 + ratio) - 1)
    level, reached = compression_point(LEVELS, gain)
    assert reached
    assert level == pytest.approx(exact, abs=0.03)
    # the interpolated point lies where the curve is exactly 1 dB below level 0
    assert np.interp(level, LEVELS, gain) == pytest.approx(gain[0] - 1.0, abs=1e-9)


def test_compression_point_straight_lines():
    # 0.25 dB per dB from -10 dBm: the drop reaches 1 dB at -6 dBm
    gain = 15.0 - 0.25 * np.clip(LEVELS + 10.0, 0.0, None)
    assert compression_point(LEVELS, gain) == (pytest.approx(-6.0, abs=1e-9), True)
    # a rising gain is not compression
    assert compression_point(LEVELS, 15.0 + 0.25 * np.clip(LEVELS + 10.0, 0.0, None)) == (0.0, False)


def test_compression_beyond_sweep_gives_end_and_flag():
    level, reached = compression_point(LEVELS, soft_gain(4.0))
    assert (level, reached) == (0.0, False)


@pytest.mark.parametrize("move_level", [-11.3, -2.5, -17.6])
def test_node_move_level_of_known_curve(move_level):
    means = {"n0": np.full(LEVELS.size, 1.8), "n1": node_curve(move_level)}
    level, node, reached = node_move_level(LEVELS, means)
    assert reached and node == "n1"
    assert level == pytest.approx(move_level, abs=1e-9)


def test_node_move_counts_a_rise_as_well():
    means = {"n0": 3.6 - node_curve(-7.0)}
    assert node_move_level(LEVELS, means)[0] == pytest.approx(-7.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (-9.0, -4.0, ("n0", -9.0)),
    (-4.0, -9.0, ("n1", -9.0)),
])
def test_node_move_takes_lowest_level(first, second, expected):
    means = {"n0": node_curve(first), "n1": node_curve(second)}
    level, node, _ = node_move_level(LEVELS, means)
    assert (node, level) == (expected[0], pytest.approx(expected[1], abs=1e-9))


def test_node_that_holds_gives_end_and_flag():
    means = {"n0": node_curve(3.0), "n1": np.full(LEVELS.size, 1.62)}
    assert node_move_level(LEVELS, means) == (0.0, None, False)


@pytest.mark.parametrize("first, second, expected", [
    (0.9, 0.4, ("n1", 0.4)),
    (0.4, 0.9, ("n0", 0.4)),
])
def test_lowest_node_takes_lowest(first, second, expected):
    minima = {"n0": np.full(LEVELS.size, first), "n1": np.full(LEVELS.size, second)}
    value, node = lowest_node_voltage(LEVELS, minima, -5.0)
    assert (node, value) == (expected[0], pytest.approx(expected[1]))


def test_lowest_node_stops_at_p1db():
    # minimum falls 0.1 V per dB from 1.6 V at -10 dBm; at -6.5 dBm it is 1.25 V
    minima = {"n0": 1.6 - 0.1 * np.clip(LEVELS + 10.0, 0.0, None)}
    value, _ = lowest_node_voltage(LEVELS, minima, -6.5)
    assert value == pytest.approx(1.25, abs=1e-9)


def test_margin_sign():
    assert switch_margin(-8.0, True, -3.5, True) == pytest.approx(4.5)
    assert switch_margin(-3.5, True, -8.0, True) == pytest.approx(-4.5)
    # node held to the end: counted from the end, a lower bound
    assert switch_margin(-8.0, True, 0.0, False) == pytest.approx(8.0)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_margin_with_p1db_beyond_sweep_raises():
    with pytest.raises(ValueError, match="extend the sweep"):
        switch_margin(0.0, False, -3.0, True)
    with pytest.raises(ValueError):
        switch_margin(0.0, False, 0.0, False)


@pytest.mark.parametrize("p1db, moved", [(math.nan, -3.0), (-8.0, math.inf)])
def test_margin_not_finite_raises(p1db, moved):
    with pytest.raises(ValueError):
        switch_margin(p1db, True, moved, True)


@pytest.mark.parametrize("levels, gain", [
    (LEVELS, soft_gain(-8.0)[:-1]),
    (LEVELS[::-1], soft_gain(-8.0)),
    ([-20.0], [12.0]),
    (np.where(LEVELS == -5.0, math.nan, LEVELS), soft_gain(-8.0)),
    (LEVELS, np.where(LEVELS == -5.0, math.nan, soft_gain(-8.0))),
    ([], []),
])
def test_compression_point_garbled_raises(levels, gain):
    with pytest.raises(ValueError):
        compression_point(levels, gain)


@pytest.mark.parametrize("amplitude", [
    np.zeros(LEVELS.size), -np.ones(LEVELS.size), np.ones(LEVELS.size - 1),
    np.where(LEVELS == 0.0, math.inf, 1.0),
])
def test_gain_garbled_raises(amplitude):
    with pytest.raises(ValueError):
        gain_db(LEVELS, amplitude)


@pytest.mark.parametrize("nodes", [
    {},
    {"n0": node_curve(-5.0)[:-1]},
    {"n0": np.where(LEVELS == -3.0, math.nan, 1.8)},
])
def test_node_inputs_garbled_raise(nodes):
    with pytest.raises(ValueError):
        node_move_level(LEVELS, nodes)
    with pytest.raises(ValueError):
        lowest_node_voltage(LEVELS, nodes, -5.0)


def test_lowest_node_outside_sweep_raises():
    with pytest.raises(ValueError):
        lowest_node_voltage(LEVELS, {"n0": np.full(LEVELS.size, 1.0)}, 2.0)


# ------------------------------------------------------------------------------
# Post script on synthetic tables
# ------------------------------------------------------------------------------

POST = Path(__file__).resolve().parents[1] / "benches" / "compression_post.py"
STEP = 4e-12


def load_post():
    spec = importlib.util.spec_from_file_location("compression_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_level(path, amplitude, means, start=400e-9):
    time = start + STEP * np.arange(5001)
    wave = np.cos(2 * math.pi * 2.2e9 * time + 0.4)
    columns = [time, amplitude * wave] + [mean + 0.05 * wave for mean in means]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header="time vout n0 n1 n2", comments=" ")


def write_sweep(folder, p1db=-6.0, move_level=-3.0):
    # gain 10 dB, straight 0.5 dB per dB from 2 dB below p1db; n1 falls
    # 0.05 V per dB from 2 dB below move_level
    gain = 10.0 - 0.5 * np.clip(LEVELS - (p1db - 2.0), 0.0, None)
    fall = 0.05 * np.clip(LEVELS - (move_level - 2.0), 0.0, None)
    for level, level_gain, drop in zip(LEVELS, gain, fall):
        amplitude = math.sqrt(2 * 200 * 1e-3 * 10 ** ((level + level_gain) / 10))
        write_level(folder / f"compression_{int(level)}.txt", amplitude, (1.8, 1.8 - drop, 1.8))
    write_level(folder / "compression_check.txt", amplitude, (1.8, 1.8 - fall[-1], 1.8), start=800e-9)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    load_post().main()
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_post_known_sweep(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["gain_small_db"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["p1db_dbm"]) == pytest.approx(-6.0, abs=1e-3)
    assert float(figures["node_moved_dbm"]) == pytest.approx(-3.0, abs=1e-3)
    assert float(figures["margin_db"]) == pytest.approx(3.0, abs=2e-3)
    # n1 at -6 dBm: 1.8 - 0.05 (-6 - -5) clipped to 1.8, less the 0.05 V swing
    assert float(figures["node_min_v"]) == pytest.approx(1.75, abs=1e-3)
    assert figures["node_moved_unit"] == "1"
    assert figures["p1db_beyond_sweep"] == "0"


def test_post_node_that_holds(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, move_level=5.0)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["node_held_to_end"] == "1"
    assert float(figures["margin_db"]) == pytest.approx(6.0, abs=2e-3)


def test_post_p1db_beyond_sweep_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, p1db=3.0)
    with pytest.raises(SystemExit, match="extend the sweep"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_missing_table_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    (tmp_path / "compression_-7.txt").unlink()
    with pytest.raises(SystemExit, match="no such table"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    path = tmp_path / "compression_-12.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-0", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not a number"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_unsettled_sweep_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    # 0 dBm: gain 6 dB, n1 at 1.7 V; the check finds n1 10 mV lower
    amplitude = math.sqrt(2 * 200 * 1e-3 * 10 ** 0.6)
    write_level(tmp_path / "compression_check.txt", amplitude, (1.8, 1.69, 1.8), start=800e-9)
    with pytest.raises(SystemExit, match="not settled"):
        run_post(tmp_path, monkeypatch, capsys)
