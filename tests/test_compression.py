# ==============================================================================
# test_compression.py  Tests of the P1dB and off-switch margin arithmetic
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sahna.compression import (compression_point, gain_db, lowest_node_voltage, node_shift,
                               switch_margin, unsettled_nodes)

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


def test_node_shift_of_known_means():
    idle = {"na0": 1.8, "nb2": 1.8}
    assert node_shift(idle, {"na0": 1.79, "nb2": 1.65}) == (pytest.approx(0.15), "nb2")
    # a rise counts as well
    assert node_shift(idle, {"na0": 1.93, "nb2": 1.8}) == (pytest.approx(0.13), "na0")


@pytest.mark.parametrize("first, second, expected", [
    (1.70, 1.75, "na0"),
    (1.75, 1.70, "nb0"),
])
def test_node_shift_takes_largest(first, second, expected):
    shift, node = node_shift({"na0": 1.8, "nb0": 1.8}, {"na0": first, "nb0": second})
    assert (node, shift) == (expected, pytest.approx(0.1))


def test_unsettled_nodes():
    idle = {"na0": 1.8, "nb0": 1.8}
    # 6 mV between windows: more than the 5 mV floor, less than 2% of a 0.4 V shift
    assert unsettled_nodes(idle, {"na0": 1.806, "nb0": 1.8}, {"na0": 1.8, "nb0": 1.8}) == ["na0"]
    assert unsettled_nodes(idle, {"na0": 1.406, "nb0": 1.8}, {"na0": 1.4, "nb0": 1.8}) == []
    assert unsettled_nodes(idle, {"na0": 1.8, "nb0": 1.796}, {"na0": 1.8, "nb0": 1.8}) == []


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
    # counted from the top level, where the nodes hold
    assert switch_margin(-8.0, True, -3.5, 0.02) == pytest.approx(4.5)
    assert switch_margin(-3.5, True, -8.0, 0.02) == pytest.approx(-4.5)


def test_margin_with_moved_node_raises():
    with pytest.raises(ValueError, match="not known"):
        switch_margin(2.0, True, 12.0, 0.1)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_margin_with_p1db_beyond_sweep_raises():
    with pytest.raises(ValueError, match="extend the sweep"):
        switch_margin(12.0, False, 12.0, 0.0)


@pytest.mark.parametrize("p1db, top, shift", [(math.nan, 12.0, 0.0), (2.0, math.inf, 0.0),
                                              (2.0, 12.0, math.nan)])
def test_margin_not_finite_raises(p1db, top, shift):
    with pytest.raises(ValueError):
        switch_margin(p1db, True, top, shift)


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
        lowest_node_voltage(LEVELS, nodes, -5.0)


@pytest.mark.parametrize("idle, held", [
    ({}, {}),
    ({"na0": 1.8}, {"nb0": 1.8}),
    ({"na0": 1.8}, {"na0": math.nan}),
])
def test_shift_inputs_garbled_raise(idle, held):
    with pytest.raises(ValueError):
        node_shift(idle, held)
    with pytest.raises(ValueError):
        unsettled_nodes(idle, held, held)


def test_lowest_node_outside_sweep_raises():
    with pytest.raises(ValueError):
        lowest_node_voltage(LEVELS, {"n0": np.full(LEVELS.size, 1.0)}, 2.0)


# ------------------------------------------------------------------------------
# Post script on synthetic tables
# ------------------------------------------------------------------------------

POST  = Path(__file__).resolve().parents[1] / "benches" / "compression_post.py"
STEP  = 8e-12
SWEEP = [-20] + list(range(-8, 9, 2))
NODES = ["na0", "na1", "na2", "nb0", "nb1", "nb2"]


def load_post():
    spec = importlib.util.spec_from_file_location("compression_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, time, amplitude, means):
    wave = np.cos(2 * math.pi * 2.2e9 * time + 0.4)
    columns = [time, amplitude * wave] + [mean + 0.05 * wave for mean in means]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header="time vout " + " ".join(NODES),
               comments=" ")


def output_amplitude(level, gain):
    return math.sqrt(2 * 200 * 1e-3 * 10 ** ((level + gain) / 10))


def write_sweep(folder, p1db=2.0, held=(1.8,) * 6, drift=(0.0,) * 6):
    # gain 10 dB, falling 0.5 dB per dB from 2 dB below p1db; the nodes idle at 1.8 V
    gain = [10.0 - 0.5 * max(level - (p1db - 2.0), 0.0) for level in SWEEP]
    short = 40e-9 + STEP * np.arange(1251)
    for level, level_gain in zip(SWEEP, gain):
        write_table(folder / f"compression_{level}.txt", short, output_amplitude(level, level_gain),
                    (1.8,) * 6)
    hold = 400e-9 + STEP * np.arange(12501)
    first = hold < 440e-9
    means = [np.where(first, value + change, value) for value, change in zip(held, drift)]
    write_table(folder / "compression_hold.txt", hold, output_amplitude(SWEEP[-1], gain[-1]), means)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    load_post().main()
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def test_post_known_sweep(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, held=(1.8, 1.8, 1.79, 1.8, 1.8, 1.8))
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["gain_small_db"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["p1db_dbm"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["margin_db"]) == pytest.approx(6.0, abs=2e-3)
    assert float(figures["node_shift_top_v"]) == pytest.approx(0.01, abs=1e-4)
    assert figures["node_shift_top_node"] == "2"
    # every node at 1.8 V with 0.05 V of swing
    assert float(figures["node_min_v"]) == pytest.approx(1.75, abs=1e-3)


def test_post_moved_node_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, held=(1.8, 1.8, 1.8, 1.8, 1.8, 1.65))
    with pytest.raises(SystemExit, match="not known"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_p1db_beyond_sweep_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, p1db=10.0)
    with pytest.raises(SystemExit, match="extend the sweep"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_missing_table_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    (tmp_path / "compression_-4.txt").unlink()
    with pytest.raises(SystemExit, match="no such table"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_garbled_table_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    path = tmp_path / "compression_4.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-0", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="not a number"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_unsettled_hold_fails(tmp_path, monkeypatch, capsys):
    # nb1 is 8 mV higher in the first window than in the second
    write_sweep(tmp_path, drift=(0.0, 0.0, 0.0, 0.0, 0.008, 0.0))
    with pytest.raises(SystemExit, match="not settled"):
        run_post(tmp_path, monkeypatch, capsys)
