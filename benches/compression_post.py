# ==============================================================================
# compression_post.py  P1dB, off-switch margin and device voltages
# ==============================================================================

import os
import sys

import numpy as np

from sahna.compression import (compression_point, gain_db, highest_up_to, junction_forward_bias,
                               lowest_node_voltage, node_shift, survive_level, switch_margin,
                               terminal_span, unsettled_nodes)
from sahna.tables import TableError, read_table
from sahna.twotone import tone_amplitude

# ------------------------------------------------------------------------------
# Transistors and their top-level terminal nets
# ------------------------------------------------------------------------------
# The figures name a device by its row here, counted from 0. The deck must save
# every net of this table, and "0" is ground.
DEVICES = [
    # name            block       kind  drain                gate                 source               body
    ("xbin.xsw0",     "bank_in",  "n",  "xdut.xbin.na0",     "xdut.xbin.g0",      "xdut.xbin.nb0",     "0"),
    ("xbin.xsw1",     "bank_in",  "n",  "xdut.xbin.na1",     "xdut.xbin.g1",      "xdut.xbin.nb1",     "0"),
    ("xbin.xsw2",     "bank_in",  "n",  "xdut.xbin.na2",     "xdut.xbin.g2",      "xdut.xbin.nb2",     "0"),
    ("xbin.xp0",      "bank_in",  "p",  "xdut.xbin.g0",      "xdut.c0",          "xdut.vgh",          "xdut.vgh"),
    ("xbin.xn0",      "bank_in",  "n",  "xdut.xbin.g0",      "xdut.c0",          "0",                 "0"),
    ("xbin.xp1",      "bank_in",  "p",  "xdut.xbin.g1",      "xdut.c1",          "xdut.vgh",          "xdut.vgh"),
    ("xbin.xn1",      "bank_in",  "n",  "xdut.xbin.g1",      "xdut.c1",          "0",                 "0"),
    ("xbin.xp2",      "bank_in",  "p",  "xdut.xbin.g2",      "xdut.c2",          "xdut.vgh",          "xdut.vgh"),
    ("xbin.xn2",      "bank_in",  "n",  "xdut.xbin.g2",      "xdut.c2",          "0",                 "0"),
    ("xcore.xm1",     "core",     "n",  "xdut.xcore.drain1", "xdut.gcore",        "xdut.src",          "0"),
    ("xcore.xm2",     "core",     "n",  "xdut.tank",         "xdut.xcore.casc",   "xdut.xcore.drain1", "0"),
    ("xbout.xsw0a",   "bank_out", "n",  "xdut.xbout.n0",     "xdut.xbout.g0a",    "xdut.xbout.n0a",    "xdut.xbout.w0a"),
    ("xbout.xsw0b",   "bank_out", "n",  "xdut.xbout.n0a",    "xdut.xbout.g0b",    "xdut.xbout.n0b",    "xdut.xbout.w0b"),
    ("xbout.xsw0c",   "bank_out", "n",  "xdut.xbout.n0b",    "xdut.xbout.g0c",    "0",                 "xdut.xbout.w0c"),
    ("xbout.xsw1a",   "bank_out", "n",  "xdut.xbout.n1",     "xdut.xbout.g1a",    "xdut.xbout.n1a",    "xdut.xbout.w1a"),
    ("xbout.xsw1b",   "bank_out", "n",  "xdut.xbout.n1a",    "xdut.xbout.g1b",    "xdut.xbout.n1b",    "xdut.xbout.w1b"),
    ("xbout.xsw1c",   "bank_out", "n",  "xdut.xbout.n1b",    "xdut.xbout.g1c",    "0",                 "xdut.xbout.w1c"),
    ("xbout.xsw2a",   "bank_out", "n",  "xdut.xbout.n2",     "xdut.xbout.g2a",    "xdut.xbout.n2a",    "xdut.xbout.w2a"),
    ("xbout.xsw2b",   "bank_out", "n",  "xdut.xbout.n2a",    "xdut.xbout.g2b",    "xdut.xbout.n2b",    "xdut.xbout.w2b"),
    ("xbout.xsw2c",   "bank_out", "n",  "xdut.xbout.n2b",    "xdut.xbout.g2c",    "0",                 "xdut.xbout.w2c"),
    ("xbout.xp0",     "bank_out", "p",  "xdut.xbout.g0",     "xdut.c0",          "xdut.vgh",          "xdut.vgh"),
    ("xbout.xn0",     "bank_out", "n",  "xdut.xbout.g0",     "xdut.c0",          "0",                 "0"),
    ("xbout.xp1",     "bank_out", "p",  "xdut.xbout.g1",     "xdut.c1",          "xdut.vgh",          "xdut.vgh"),
    ("xbout.xn1",     "bank_out", "n",  "xdut.xbout.g1",     "xdut.c1",          "0",                 "0"),
    ("xbout.xp2",     "bank_out", "p",  "xdut.xbout.g2",     "xdut.c2",          "xdut.vgh",          "xdut.vgh"),
    ("xbout.xn2",     "bank_out", "n",  "xdut.xbout.g2",     "xdut.c2",          "0",                 "0"),
    ("xbias.xm3",     "bias",     "n",  "xdut.xbias.x",      "xdut.xbias.gm",     "0",                 "0"),
    ("xbias.xm4",     "bias",     "n",  "iref",              "vdd",               "xdut.xbias.x",      "0"),
    ("xbias.xmclamp", "bias",     "n",  "iref",              "iref",              "vdd",               "0"),
    ("xbias.xmsink1", "bias",     "n",  "xdut.xbias.g",      "vdd",               "xdut.xbias.s1",     "0"),
    ("xbias.xmsink2", "bias",     "n",  "xdut.xbias.s1",     "vdd",               "xdut.xbias.s2",     "0"),
    ("xbias.xmsink3", "bias",     "n",  "xdut.xbias.s2",     "vdd",               "xdut.xbias.s3",     "0"),
    ("xbias.xmsink4", "bias",     "n",  "xdut.xbias.s3",     "vdd",               "0",                 "0"),
    ("xbias.xpi0",    "bias",     "p",  "xdut.xbias.inverse0", "b0",             "xdut.vgh",          "xdut.vgh"),
    ("xbias.xni0",    "bias",     "n",  "xdut.xbias.inverse0", "b0",             "0",                 "0"),
    ("xbias.xpc0",    "bias",     "p",  "xdut.c0",         "xdut.xbias.inverse0", "xdut.vgh",        "xdut.vgh"),
    ("xbias.xnc0",    "bias",     "n",  "xdut.c0",         "xdut.xbias.inverse0", "0",                 "0"),
    ("xbias.xpm0",    "bias",     "p",  "xdut.m0",         "xdut.xbias.inverse0", "xdut.xbias.mid",  "xdut.xbias.mid"),
    ("xbias.xnm0",    "bias",     "n",  "xdut.m0",         "xdut.xbias.inverse0", "0",                 "0"),
    ("xbias.xpi1",    "bias",     "p",  "xdut.xbias.inverse1", "b1",             "xdut.vgh",          "xdut.vgh"),
    ("xbias.xni1",    "bias",     "n",  "xdut.xbias.inverse1", "b1",             "0",                 "0"),
    ("xbias.xpc1",    "bias",     "p",  "xdut.c1",         "xdut.xbias.inverse1", "xdut.vgh",        "xdut.vgh"),
    ("xbias.xnc1",    "bias",     "n",  "xdut.c1",         "xdut.xbias.inverse1", "0",                 "0"),
    ("xbias.xpm1",    "bias",     "p",  "xdut.m1",         "xdut.xbias.inverse1", "xdut.xbias.mid",  "xdut.xbias.mid"),
    ("xbias.xnm1",    "bias",     "n",  "xdut.m1",         "xdut.xbias.inverse1", "0",                 "0"),
    ("xbias.xpi2",    "bias",     "p",  "xdut.xbias.inverse2", "b2",             "xdut.vgh",          "xdut.vgh"),
    ("xbias.xni2",    "bias",     "n",  "xdut.xbias.inverse2", "b2",             "0",                 "0"),
    ("xbias.xpc2",    "bias",     "p",  "xdut.c2",         "xdut.xbias.inverse2", "xdut.vgh",        "xdut.vgh"),
    ("xbias.xnc2",    "bias",     "n",  "xdut.c2",         "xdut.xbias.inverse2", "0",                 "0"),
    ("xbias.xpm2",    "bias",     "p",  "xdut.m2",         "xdut.xbias.inverse2", "xdut.xbias.mid",  "xdut.xbias.mid"),
    ("xbias.xnm2",    "bias",     "n",  "xdut.m2",         "xdut.xbias.inverse2", "0",                 "0"),
]

BLOCKS   = ("bank_in", "core", "bank_out", "bias")
GROUND   = "0"
# top of the supply range, above the 1.95 V of V_GS and V_DS that the kit's models cover
LIMIT_V  = 1.98

TONE_HZ  = 2.2e9
WINDOW_S = 10e-9
LEVELS   = [-20, -16] + list(range(-12, 9, 2))
NODES    = ["na0", "na1", "na2", "nb0", "nb1", "nb2"]
OUTPUT   = "v(rf_out)"

# hold run: two windows, 80 ns apart, each 20 ns long
HOLD_WINDOWS  = ((400e-9, 420e-9), (480e-9, 500e-9))
HOLD_GAIN_DB  = 0.05

# sweeps by code, with the prefix of their tables
SWEEPS = {7: "compression", 0: "compression_code0"}


def node_column(node):
    return f"v({node})"


def off_node_column(node):
    return node_column(f"xdut.xbin.{node}")


def check_devices(devices):
    """Fail on a device table with an unknown block or kind, or a block without devices."""
    names = [row[0] for row in devices]
    if len(set(names)) != len(names):
        raise ValueError("the device table repeats a name")
    for name, block, kind, *_ in devices:
        if block not in BLOCKS:
            raise ValueError(f"device {name} is in block {block!r}, not one of {', '.join(BLOCKS)}")
        if kind not in ("n", "p"):
            raise ValueError(f"device {name} is of kind {kind!r}, neither n nor p")
    empty = [block for block in BLOCKS if block not in {row[1] for row in devices}]
    if empty:
        raise ValueError(f"no device in block {', '.join(empty)}")


def device_columns(devices):
    nodes = {node for row in devices for node in row[3:] if node != GROUND}
    return sorted(node_column(node) for node in nodes)


def window(table, start, stop):
    """Columns of a table over a window of its time."""
    time = np.array(table["time"])
    half_step = 0.5 * np.median(np.diff(time))
    keep = (time >= start - half_step) & (time < stop - half_step)
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"no samples from {start:.3g} s to {stop:.3g} s")
    return {name: np.array(values)[keep] for name, values in table.items()}


def window_figures(table, start, stop):
    """Output amplitude, and the lowest and mean voltage of each off node, over a window."""
    kept = window(table, start, stop)
    amplitude = tone_amplitude(kept["time"], kept[OUTPUT], TONE_HZ)
    nodes = {node: kept[off_node_column(node)] for node in NODES}
    return (amplitude, {node: float(values.min()) for node, values in nodes.items()},
            {node: float(values.mean()) for node, values in nodes.items()})


def device_figures(kept, devices):
    """Terminal span and junction forward bias of every device over a window."""
    def terminal(node):
        return 0.0 if node == GROUND else kept[node_column(node)]

    spans, forward = [], []
    for _, _, kind, drain, gate, source, body in devices:
        voltages = [terminal(node) for node in (drain, gate, source, body)]
        spans.append(terminal_span(*voltages))
        forward.append(junction_forward_bias(kind, voltages[0], voltages[2], voltages[3]))
    return spans, forward


def read_sweep(folder, prefix, devices):
    """Per level: output amplitude, off-node minima and means, device spans and forward bias."""
    columns = ["time", OUTPUT] + [off_node_column(node) for node in NODES] + device_columns(devices)
    sweep = {"amplitude": [], "minima": {node: [] for node in NODES}, "means": [],
             "spans": [], "forward": []}
    for level in LEVELS:
        table = read_table(os.path.join(folder, f"{prefix}_{level}.txt"), columns)
        start = table["time"][0]
        tone, lowest, mean = window_figures(table, start, start + WINDOW_S)
        spans, forward = device_figures(window(table, start, start + WINDOW_S), devices)
        sweep["amplitude"].append(tone)
        sweep["means"].append(mean)
        for node in NODES:
            sweep["minima"][node].append(lowest[node])
        sweep["spans"].append(spans)
        sweep["forward"].append(forward)
    return sweep


def by_device(values, rows):
    """Level-by-device lists as a map of device row to its values over the levels."""
    return {row: [level[row] for level in values] for row in rows}


def main(devices=DEVICES):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("compression_post: SIGNOFF_DIR is not set")

    try:
        check_devices(devices)
        sweeps = {code: read_sweep(folder, prefix, devices) for code, prefix in SWEEPS.items()}
        hold_columns = ["time", OUTPUT] + [off_node_column(node) for node in NODES]
        hold = read_table(os.path.join(folder, "compression_hold.txt"), hold_columns)
        (_, _, first), (hold_tone, _, held) = [window_figures(hold, *bounds) for bounds in HOLD_WINDOWS]
    except (TableError, ValueError) as error:
        sys.exit(f"compression_post: {error}")
    amplitude, minima, means = (sweeps[7][key] for key in ("amplitude", "minima", "means"))

    # settling of the hold run, and of the short runs' gain at the top level
    try:
        moving = unsettled_nodes(means[0], first, held)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    settle_db = abs(20 * np.log10(hold_tone / amplitude[-1]))
    print(f"settle_node_mv = {1e3 * max(abs(held[node] - first[node]) for node in NODES):.4f}")
    print(f"settle_gain_db = {settle_db:.5f}")
    if moving or settle_db > HOLD_GAIN_DB:
        sys.exit(f"compression_post: {', '.join(moving) or 'no node'} still moves in the hold run and "
                 f"the gain differs by {settle_db:.3f} dB from the short run, so the sweep has not settled")

    # compression and off nodes
    try:
        gain = gain_db(LEVELS, amplitude)
        p1db, p1db_reached = compression_point(LEVELS, gain)
        shift, shift_node = node_shift(means[0], held)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"gain_small_db = {gain[0]:.4f}")
    print(f"p1db_dbm = {p1db:.4f}")
    print(f"p1db_beyond_sweep = {0 if p1db_reached else 1}")
    print(f"node_shift_top_v = {shift:.5f}")
    print(f"node_shift_top_node = {NODES.index(shift_node)}")
    for node in NODES:
        print(f"{node}_idle_v = {means[0][node]:.4f}")
        print(f"{node}_held_v = {held[node]:.4f}")

    # device voltages, up to each code's P1dB and over the whole sweep
    try:
        code0_p1db, code0_reached = compression_point(LEVELS, gain_db(LEVELS, sweeps[0]["amplitude"]))
        p1db_by_code = {7: p1db, 0: code0_p1db}
        figures = {}
        for block in BLOCKS:
            rows = [row for row, device in enumerate(devices) if device[1] == block]
            span = max(highest_up_to(LEVELS, by_device(sweeps[code]["spans"], rows), p1db_by_code[code])
                       for code in SWEEPS)
            forward = max(highest_up_to(LEVELS, by_device(sweeps[code]["forward"], rows),
                                        p1db_by_code[code])[0] for code in SWEEPS)
            peaks = {(code, row): values for code in SWEEPS
                     for row, values in by_device(sweeps[code]["spans"], rows).items()}
            figures[block] = span, forward, survive_level(LEVELS, peaks, LIMIT_V)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"code0_p1db_dbm = {code0_p1db:.4f}")
    print(f"code0_p1db_beyond_sweep = {0 if code0_reached else 1}")
    for block, ((span, device), forward, (survive, below, beyond)) in figures.items():
        print(f"{block}_v_max = {span:.4f}")
        print(f"{block}_v_device = {device}")
        print(f"{block}_forward_max_v = {forward:.4f}")
        print(f"{block}_survive_dbm = {survive:.4f}")
        print(f"{block}_survive_below_sweep = {int(below)}")
        print(f"{block}_survive_beyond_sweep = {int(beyond)}")

    # the margin is counted from the top level, a lower bound when the nodes hold there
    try:
        margin = switch_margin(p1db, p1db_reached, LEVELS[-1], shift)
        lowest, lowest_node = lowest_node_voltage(LEVELS, minima, p1db)
    except ValueError as error:
        sys.exit(f"compression_post: {error}")
    print(f"node_min_v = {lowest:.4f}")
    print(f"node_min_node = {NODES.index(lowest_node)}")
    print(f"margin_db = {margin:.4f}")


if __name__ == "__main__":
    main()
