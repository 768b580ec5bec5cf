# ==============================================================================
# test_compression.py  Tests of the compression and device-voltage arithmetic
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from sahna.compression import (compression_point, gain_db, highest_up_to, junction_forward_bias,
                               lowest_node_voltage, node_shift, survive_level, switch_margin,
                               terminal_span, unsettled_nodes)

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
# Device voltages
# ------------------------------------------------------------------------------

PHASE = 2 * math.pi * np.linspace(0.0, 3.0, 3001)


@pytest.mark.parametrize("shift, expected", [
    (math.pi / 3, math.sqrt(0.75)),
    (0.0, 0.5),
    (math.pi, 1.5),
])
def test_span_of_two_sines(shift, expected):
    # with source on drain and body on gate, every pair is 0 or drain - gate,
    # whose peak is sqrt(1 + 0.25 - cos(shift)) for 1 V and 0.5 V
    drain, gate = np.sin(PHASE), 0.5 * np.sin(PHASE + shift)
    assert terminal_span(drain, gate, drain, gate) == pytest.approx(expected, abs=1e-5)


def test_span_of_offset_node_against_ground():
    # 0.3 V of swing about 1.8 V against a grounded gate and body
    assert terminal_span(1.8 + 0.3 * np.sin(PHASE), 0.0, 1.8, 0.0) == pytest.approx(2.1, abs=1e-6)
    # gate at 1.8 V, drain swinging 0.25 V about 0, source 0.4 V below ground
    assert terminal_span(0.25 * np.sin(PHASE), 1.8, -0.4, 0.0) == pytest.approx(2.2, abs=1e-6)


def test_forward_bias_sign_by_kind():
    # a drain dipping to 0.3 V below a grounded body forward-biases an nfet only
    drain = -0.2 + 0.1 * np.sin(PHASE)
    assert junction_forward_bias("n", drain, 0.0, 0.0) == pytest.approx(0.3, abs=1e-6)
    assert junction_forward_bias("p", drain, 0.0, 0.0) == pytest.approx(0.0, abs=1e-6)
    # a drain rising to 0.25 V above a 1.8 V body forward-biases a pfet only
    drain = 2.0 + 0.05 * np.sin(PHASE)
    assert junction_forward_bias("p", drain, 1.8, 1.8) == pytest.approx(0.25, abs=1e-6)
    assert junction_forward_bias("n", drain, 1.8, 1.8) == pytest.approx(0.0, abs=1e-6)
    # both junctions reversed
    assert junction_forward_bias("n", drain, 1.2, 0.0) == pytest.approx(-1.2, abs=1e-6)


@pytest.mark.parametrize("drain, source", [(0.5, -0.1), (-0.1, 0.5)])
def test_forward_bias_takes_either_junction(drain, source):
    assert junction_forward_bias("n", drain, source, 0.0) == pytest.approx(0.1)
    assert junction_forward_bias("p", 1.8 - source, 1.8 - drain, 1.8) == pytest.approx(0.1)


def test_highest_interpolates_at_p1db():
    # peak rises 0.1 V per dB from 1.6 V at -10 dBm; at -6.5 dBm it is 1.95 V
    peaks = {"m2": 1.6 + 0.1 * np.clip(LEVELS + 10.0, 0.0, None)}
    value, device = highest_up_to(LEVELS, peaks, -6.5)
    assert (device, value) == ("m2", pytest.approx(1.95, abs=1e-9))
    # a peak that falls past its highest level keeps it
    peaks = {"m2": 2.0 - 0.1 * np.abs(LEVELS + 10.0)}
    assert highest_up_to(LEVELS, peaks, -6.5)[0] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (2.1, 1.4, ("m1", 2.1)),
    (1.4, 2.1, ("m2", 2.1)),
])
def test_highest_takes_highest(first, second, expected):
    peaks = {"m1": np.full(LEVELS.size, first), "m2": np.full(LEVELS.size, second)}
    value, device = highest_up_to(LEVELS, peaks, -5.0)
    assert (device, value) == (expected[0], pytest.approx(expected[1]))


def test_survive_of_known_crossing():
    # 1.8 V rising 0.04 V per dB from -10 dBm reaches 1.98 V at -5.5 dBm
    peaks = {"m2": 1.8 + 0.04 * np.clip(LEVELS + 10.0, 0.0, None)}
    level, below, beyond = survive_level(LEVELS, peaks, 1.98)
    assert (below, beyond) == (False, False)
    assert level == pytest.approx(-5.5, abs=1e-9)


def test_survive_stops_at_first_crossing():
    # beyond the limit from -12 to -10 dBm only: the level stays at the first crossing
    peaks = {"m2": np.where((LEVELS >= -12.0) & (LEVELS <= -10.0), 2.2, 1.5)}
    level, below, beyond = survive_level(LEVELS, peaks, 1.98)
    assert level == pytest.approx(-13.0 + 0.48 / 0.7, abs=1e-9)
    assert (below, beyond) == (False, False)


@pytest.mark.parametrize("first_slope, second_slope", [(0.04, 0.09), (0.09, 0.04)])
def test_survive_takes_lowest(first_slope, second_slope):
    # the steeper device crosses at -10 + 0.18 / 0.09 = -8 dBm
    peaks = {"m1": 1.8 + first_slope * np.clip(LEVELS + 10.0, 0.0, None),
             "m2": 1.8 + second_slope * np.clip(LEVELS + 10.0, 0.0, None)}
    level, below, beyond = survive_level(LEVELS, peaks, 1.98)
    assert level == pytest.approx(-8.0, abs=1e-9)


def test_survive_below_and_beyond_sweep():
    assert survive_level(LEVELS, {"m1": np.full(LEVELS.size, 1.5),
                                  "m2": np.full(LEVELS.size, 2.0)}, 1.98) == (-20.0, True, False)
    # a peak exactly at the limit is within it
    assert survive_level(LEVELS, {"m1": np.full(LEVELS.size, 1.98)}, 1.98) == (0.0, False, True)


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


@pytest.mark.parametrize("terminals", [
    (np.ones(5), np.ones(4), 0.0, 0.0),
    (np.array([1.0, math.nan, 1.0]), 0.0, 0.0, 0.0),
    (np.array([]), 0.0, 0.0, 0.0),
    (np.ones((2, 3)), 0.0, 0.0, 0.0),
    (np.ones(3), 0.0, math.inf, 0.0),
])
def test_terminals_garbled_raise(terminals):
    with pytest.raises(ValueError):
        terminal_span(*terminals)
    with pytest.raises(ValueError):
        junction_forward_bias("n", terminals[0], terminals[1], terminals[2])


def test_forward_bias_unknown_kind_raises():
    with pytest.raises(ValueError, match="neither n nor p"):
        junction_forward_bias("N", np.ones(3), 0.0, 0.0)


@pytest.mark.parametrize("peaks", [
    {},
    {"m1": np.full(LEVELS.size - 1, 1.5)},
    {"m1": np.where(LEVELS == -3.0, math.nan, 1.5)},
])
def test_peak_inputs_garbled_raise(peaks):
    with pytest.raises(ValueError):
        highest_up_to(LEVELS, peaks, -5.0)
    with pytest.raises(ValueError):
        survive_level(LEVELS, peaks, 1.98)


@pytest.mark.parametrize("limit", [math.nan, 0.0, -1.98])
def test_survive_bad_limit_raises(limit):
    with pytest.raises(ValueError):
        survive_level(LEVELS, {"m1": np.full(LEVELS.size, 1.5)}, limit)


def test_highest_outside_sweep_raises():
    with pytest.raises(ValueError):
        highest_up_to(LEVELS, {"m1": np.full(LEVELS.size, 1.0)}, 2.0)


# ------------------------------------------------------------------------------
# Post script on synthetic tables
# ------------------------------------------------------------------------------

POST  = Path(__file__).resolve().parents[1] / "benches" / "compression_post.py"
STEP  = 8e-12
NODES = ["na0", "na1", "na2", "nb0", "nb1", "nb2"]


def load_post():
    spec = importlib.util.spec_from_file_location("compression_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SWEEP = load_post().LEVELS


def write_table(path, time, columns):
    names = list(columns)
    data = [time] + [np.broadcast_to(np.asarray(columns[name], dtype=float), time.shape) for name in names]
    np.savetxt(path, np.column_stack(data), fmt="%.10e", header="time " + " ".join(names), comments=" ")


def output_amplitude(level, gain):
    return math.sqrt(2 * 200 * 1e-3 * 10 ** ((level + gain) / 10))


def sweep_gain(p1db):
    # gain 10 dB, falling 0.5 dB per dB from 2 dB below p1db
    return [10.0 - 0.5 * max(level - (p1db - 2.0), 0.0) for level in SWEEP]


def sweep_nodes(post, level, code, tank_slope, wave):
    """Terminal waveforms of one level, all in phase with the output."""
    bit = 1.8 if code == 7 else 0.0
    nodes = {column: 0.9 + 0.05 * wave for column in post.device_columns(post.DEVICES)}
    nodes.update({"v(vdd)": 1.8, "v(b0)": bit, "v(b1)": bit, "v(b2)": bit, "v(iref)": 0.8,
                  "v(xdut.src)": 0.06 * wave,
                  "v(xdut.tank)": 1.8 + tank_slope * (level + 20) * wave,
                  "v(xdut.vgh)": 1.8, "v(xdut.xbias.mid)": 1.35})
    # bank levels: each inverse is the bit's complement, each mN mid or 0 V
    for index in range(3):
        nodes[f"v(xdut.xbias.inverse{index})"] = 1.8 - bit
        nodes[f"v(xdut.m{index})"] = 1.35 if code == 7 else 0.0
        nodes[f"v(xdut.c{index})"] = bit
    # off nodes at 1.8 V, nb1 with the largest swing; gates just above vdd
    for node in NODES:
        nodes[f"v(xdut.xbin.{node})"] = 1.8 + (0.08 if node == "nb1" else 0.05) * wave
    for index in range(3):
        nodes[f"v(xdut.xbin.g{index})"] = 1.81 + 0.03 * wave
        nodes[f"v(xdut.xbout.n{index})"] = 1.8 + (0.25 if index == 2 else 0.2) * wave
        for inner in ("n{}a", "n{}b", "w{}a", "w{}b", "w{}c"):
            nodes[f"v(xdut.xbout.{inner.format(index)})"] = 0.0
    return nodes


def write_sweep(folder, p1db=2.0, code0_p1db=-3.0, held=(1.8,) * 6, drift=(0.0,) * 6,
                tank_slopes=(0.012, 0.02)):
    post = load_post()
    short = 40e-9 + STEP * np.arange(1251)
    wave = np.cos(2 * math.pi * 2.2e9 * short + 0.4)
    for code, prefix, point, slope in ((7, "compression", p1db, tank_slopes[0]),
                                       (0, "compression_code0", code0_p1db, tank_slopes[1])):
        for level, level_gain in zip(SWEEP, sweep_gain(point)):
            columns = {"v(rf_out)": output_amplitude(level, level_gain) * wave}
            columns.update(sweep_nodes(post, level, code, slope, wave))
            write_table(folder / f"{prefix}_{level}.txt", short, columns)

    hold = 400e-9 + STEP * np.arange(12501)
    wave = np.cos(2 * math.pi * 2.2e9 * hold + 0.4)
    first = hold < 440e-9
    columns = {"v(rf_out)": output_amplitude(SWEEP[-1], sweep_gain(p1db)[-1]) * wave}
    for node, value, change in zip(NODES, held, drift):
        columns[f"v(xdut.xbin.{node})"] = np.where(first, value + change, value) + 0.05 * wave
    write_table(folder / "compression_hold.txt", hold, columns)


def run_post(folder, monkeypatch, capsys, devices=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post = load_post()
    post.main(post.DEVICES if devices is None else devices)
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def row_of(name):
    return str([row[0] for row in load_post().DEVICES].index(name))


def test_post_known_sweep(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, held=(1.8, 1.8, 1.79, 1.8, 1.8, 1.8))
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["gain_small_db"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["p1db_dbm"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["margin_db"]) == pytest.approx(6.0, abs=2e-3)
    assert float(figures["node_shift_top_v"]) == pytest.approx(0.01, abs=1e-4)
    assert figures["node_shift_top_node"] == "2"
    # every off node at 1.8 V, nb1 with 0.08 V of swing
    assert float(figures["node_min_v"]) == pytest.approx(1.72, abs=1e-3)
    assert figures["node_min_node"] == "4"
    assert float(figures["code0_p1db_dbm"]) == pytest.approx(-3.0, abs=1e-3)
    assert figures["code0_p1db_beyond_sweep"] == "0"

    # input bank: xsw1 spans nb1's 1.88 V peak against its body, and the
    # inverter pfets' drains rise 0.04 V above vdd
    assert float(figures["bank_in_v_max"]) == pytest.approx(1.88, abs=1e-3)
    assert figures["bank_in_v_device"] == row_of("xbin.xsw1")
    assert float(figures["bank_in_forward_max_v"]) == pytest.approx(0.04, abs=1e-3)
    assert float(figures["bank_in_survive_dbm"]) == pytest.approx(8.0)
    assert (figures["bank_in_survive_below_sweep"], figures["bank_in_survive_beyond_sweep"]) == ("0", "1")

    # core: M2 spans 1.8 V plus the tank swing, 0.02 V per dB above -20 dBm at
    # code 0 up to its P1dB of -3 dBm; M1's source dips 0.06 V below ground
    assert float(figures["core_v_max"]) == pytest.approx(2.14, abs=1e-3)
    assert figures["core_v_device"] == row_of("xcore.xm2")
    assert float(figures["core_forward_max_v"]) == pytest.approx(0.06, abs=1e-3)
    # code 0 reaches 1.98 V at -11 dBm, code 7 (0.012 V per dB) at -5 dBm
    assert float(figures["core_survive_dbm"]) == pytest.approx(-11.0, abs=1e-3)
    assert (figures["core_survive_below_sweep"], figures["core_survive_beyond_sweep"]) == ("0", "0")

    # output bank: n2 swings 0.25 V about 1.8 V over the top device of its
    # stack, whose inner nodes sit at 0 V, beyond 1.98 V from the first level
    assert float(figures["bank_out_v_max"]) == pytest.approx(2.05, abs=1e-3)
    assert figures["bank_out_v_device"] == row_of("xbout.xsw2a")
    assert float(figures["bank_out_forward_max_v"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["bank_out_survive_dbm"]) == pytest.approx(-20.0)
    assert (figures["bank_out_survive_below_sweep"], figures["bank_out_survive_beyond_sweep"]) == ("1", "0")

    # bias: the level inverters, and the devices with a gate on vdd, hold 1.8 V
    assert float(figures["bias_v_max"]) == pytest.approx(1.8, abs=1e-6)
    assert load_post().DEVICES[int(figures["bias_v_device"])][1] == "bias"
    assert float(figures["bias_forward_max_v"]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("slopes, v_max", [((0.012, 0.02), 2.14), ((0.02, 0.012), 2.24)])
def test_post_takes_worse_code(tmp_path, monkeypatch, capsys, slopes, v_max):
    # code 7 up to 2 dBm, code 0 up to -3 dBm; the steeper code reaches 1.98 V at -11 dBm
    write_sweep(tmp_path, tank_slopes=slopes)
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert float(figures["core_v_max"]) == pytest.approx(v_max, abs=1e-3)
    assert float(figures["core_survive_dbm"]) == pytest.approx(-11.0, abs=1e-3)


def test_post_moved_node_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, held=(1.8, 1.8, 1.8, 1.8, 1.8, 1.65))
    with pytest.raises(SystemExit, match="not known"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_p1db_beyond_sweep_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, p1db=10.0)
    with pytest.raises(SystemExit, match="extend the sweep"):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("name", ["compression_-4.txt", "compression_code0_6.txt"])
def test_post_missing_table_fails(tmp_path, monkeypatch, capsys, name):
    write_sweep(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SystemExit, match="no such table"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_missing_node_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    path = tmp_path / "compression_code0_-8.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.xcore.casc)", "v(xdut.xcore.gate)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match="no column v\\(xdut.xcore.casc\\)"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_node_of_new_device_missing_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    devices = load_post().DEVICES + [("xbias.xnew", "bias", "n", "xdut.xbias.tail", "iref", "0", "0")]
    with pytest.raises(SystemExit, match="no column v\\(xdut.xbias.tail\\)"):
        run_post(tmp_path, monkeypatch, capsys, devices)


@pytest.mark.parametrize("change, message", [
    ((1, "lna_core"), "not one of"),
    ((2, "N"), "neither n nor p"),
])
def test_post_bad_device_row_fails(tmp_path, monkeypatch, capsys, change, message):
    write_sweep(tmp_path)
    devices = [list(row) for row in load_post().DEVICES]
    devices[10][change[0]] = change[1]
    with pytest.raises(SystemExit, match=message):
        run_post(tmp_path, monkeypatch, capsys, [tuple(row) for row in devices])


def test_post_block_without_devices_fails(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    devices = [row for row in load_post().DEVICES if row[1] != "bias"]
    with pytest.raises(SystemExit, match="no device in block bias"):
        run_post(tmp_path, monkeypatch, capsys, devices)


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
