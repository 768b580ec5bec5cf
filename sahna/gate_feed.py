# ==============================================================================
# gate_feed.py  Resistance of M1's drawn gate feed
# ==============================================================================

import math

import numpy as np

# ------------------------------------------------------------------------------
# Kit values, Magic technology file of sky130A (ohm per square, ohm per cut)
# ------------------------------------------------------------------------------
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047}
CUT   = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# ------------------------------------------------------------------------------
# Drawn feed of layout/lna_core.py (um)
# ------------------------------------------------------------------------------
# The gate route lands on the metal4 spine at the port pad, outside the ring,
# and reaches the lowest stitch through the spine and the stitch's own metal2
# and metal3 plates. Each stitch is a stack of via3, via2 and via1 arrays from
# the metal4 spine down to the metal1 spine, and the rails leave the metal1
# spine to the right. Every gate pad adds its own mcon.
RAIL_Y       = [-0.06, 3.565, 7.315, 11.065, 14.815, 18.565, 22.315, 26.065, 29.69]
RAIL_WIDTH   = [0.68, 0.93, 0.93, 0.93, 0.93, 0.93, 0.93, 0.93, 0.68]
STITCHES     = [(12, 32, 32), (18, 20, 20), (18, 20, 20), (18, 20, 20), (18, 20, 20),
                (18, 20, 20), (18, 20, 20), (18, 20, 20), (15, 16, 16)]
SPINE_X      = -0.9
PAD_PITCH    = 0.96
PAD_FIRST    = (0.385, 0.865)
PADS_PER_ROW = 14
METAL1_SPINE = 1.0
METAL4_SPINE = 2.9
STITCH_PLATE = 1.85
LANDING_Y    = -2.9
STITCH_Y     = -1.53
METAL1_END_Y = -0.53


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, not {value}")
    return value


# ------------------------------------------------------------------------------
# Network solution
# ------------------------------------------------------------------------------
def spread_resistance(branches, loads, feeds):
    """Series resistance seen by a current that the loads share, from the feed nodes.

    branches are (node, node, ohm), loads map a node to its share of the
    current, and the feed nodes are held at one potential. The result is the
    load-weighted mean drop per ampere, which equals the dissipated power per
    ampere squared, so it is the resistance that adds thermal noise in series
    with the gate.
    """
    nodes = list(dict.fromkeys([node for branch in branches for node in branch[:2]]
                               + list(loads) + list(feeds)))
    index = {node: position for position, node in enumerate(nodes)}
    if not feeds or any(node not in index for node in feeds):
        raise ValueError("the network needs at least one feed node")
    if not loads:
        raise ValueError("the network needs at least one load")

    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohm in branches:
        g = 1.0 / _positive(f"resistance {first}-{second}", ohm)
        a, b = index[first], index[second]
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    shares = np.zeros(len(nodes))
    for node, share in loads.items():
        shares[index[node]] += _positive(f"load at {node}", share)
    shares /= shares.sum()

    reached = set(feeds)
    frontier = list(feeds)
    neighbours = {}
    for first, second, _ in branches:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    while frontier:
        for node in neighbours.get(frontier.pop(), []):
            if node not in reached:
                reached.add(node)
                frontier.append(node)
    if len(reached) < len(nodes):
        raise ValueError("part of the network is not connected to a feed")

    free = [index[node] for node in nodes if node not in set(feeds)]
    if not free:
        return 0.0
    drop = np.linalg.solve(conductance[np.ix_(free, free)], shares[free])
    return float(shares[free] @ drop)


def loaded_line(ohm, sections, feed_ends=("start",)):
    """Branches, loads and feeds of a line of equal sections, each loaded at its middle."""
    ohm = _positive("line resistance", ohm)
    if int(sections) != sections or sections < 1:
        raise ValueError(f"sections must be a positive whole number, not {sections}")
    piece = ohm / sections
    branches = [(("end", 0), ("mid", 0), piece / 2)]
    for k in range(sections):
        branches.append((("mid", k), ("end", k + 1), piece / 2))
        if k + 1 < sections:
            branches.append((("end", k + 1), ("mid", k + 1), piece / 2))
    loads = {("mid", k): 1.0 for k in range(sections)}
    ends = {"start": ("end", 0), "finish": ("end", sections)}
    feeds = [ends[name] for name in feed_ends]
    return branches, loads, feeds


# ------------------------------------------------------------------------------
# M1 gate network
# ------------------------------------------------------------------------------
def m1_gate_network(metal4_spine=METAL4_SPINE, stitches=STITCHES, pad_contact=CUT["mcon"]):
    """Branches, loads and feeds of the drawn feed, from the port pad to every finger pad."""
    if len(stitches) != len(RAIL_Y) or len(RAIL_WIDTH) != len(RAIL_Y):
        raise ValueError(f"one stitch and one width per rail: {len(RAIL_Y)} rails")
    metal1 = SHEET["metal1"] / METAL1_SPINE
    metal4 = SHEET["metal4"] / _positive("metal4 spine width", metal4_spine)
    branches = []
    loads = {}

    def stitch(cuts):
        return sum(CUT[name] / _positive(name, count)
                   for name, count in zip(("via1", "via2", "via3"), cuts))

    # lead from the landing to the lowest stitch
    lead = 1.0 / (STITCH_PLATE / SHEET["metal2"] + STITCH_PLATE / SHEET["metal3"]
                  + metal4_spine / SHEET["metal4"])
    branches.append(("port", ("m4", "stitch"), lead * (STITCH_Y - LANDING_Y)))
    branches.append((("m4", "stitch"), ("m1", "port"), stitch(stitches[0])))
    branches.append((("m4", "stitch"), ("m4", 0), metal4 * (RAIL_Y[0] - STITCH_Y)))
    branches.append((("m1", "port"), ("m1", 0), metal1 * (RAIL_Y[0] - METAL1_END_Y)))

    # spines, stitched at each rail above the port pad
    for rail in range(1, len(RAIL_Y)):
        length = RAIL_Y[rail] - RAIL_Y[rail - 1]
        branches.append((("m4", rail - 1), ("m4", rail), metal4 * length))
        branches.append((("m1", rail - 1), ("m1", rail), metal1 * length))
        branches.append((("m4", rail), ("m1", rail), stitch(stitches[rail])))

    # rails, loaded at each gate pad
    for rail, width in enumerate(RAIL_WIDTH):
        pads = []
        if rail > 0:
            pads += [PAD_FIRST[1] + k * PAD_PITCH for k in range(PADS_PER_ROW)]
        if rail < len(RAIL_Y) - 1:
            pads += [PAD_FIRST[0] + k * PAD_PITCH for k in range(PADS_PER_ROW)]
        previous, x = ("m1", rail), SPINE_X
        for pad_x in sorted(pads):
            node = ("pad", rail, pad_x)
            branches.append((previous, node, SHEET["metal1"] * (pad_x - x) / width))
            branches.append((node, ("poly", rail, pad_x), _positive("pad contact", pad_contact)))
            loads[("poly", rail, pad_x)] = 1.0
            previous, x = node, pad_x
    return branches, loads, ["port"]


def m1_gate_resistance(**sizes):
    """Resistance (ohm) of the drawn feed, in series with M1's poly gate."""
    branches, loads, feeds = m1_gate_network(**sizes)
    return spread_resistance(branches, loads, feeds)


if __name__ == "__main__":
    print(f"gate_feed_ohm = {m1_gate_resistance():.4f}")
