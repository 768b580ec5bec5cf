# ==============================================================================
# test_gate_feed.py  Resistance of M1's drawn gate feed
# ==============================================================================

from pathlib import Path

import klayout.db as db
import pytest

from sahna import gate_feed

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/lna_core.gds"

MET1, MCON = (68, 20), (67, 44)
MET2, VIA1, VIA2, VIA3, MET4 = (69, 20), (68, 44), (69, 44), (70, 44), (71, 20)
MET4_LABEL = (71, 5)
STITCH_BOX = (-1.7, -3.3, 0.3, 30.1)
UPPER_BOX  = (-1.7, -3.3, 1.7, 30.1)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_line_fed_at_one_end_is_a_third():
    branches, loads, feeds = gate_feed.loaded_line(6.0, 200)
    assert gate_feed.spread_resistance(branches, loads, feeds) == pytest.approx(2.0, rel=1e-4)


def test_line_fed_at_both_ends_is_a_twelfth():
    branches, loads, feeds = gate_feed.loaded_line(6.0, 200, ("start", "finish"))
    assert gate_feed.spread_resistance(branches, loads, feeds) == pytest.approx(0.5, rel=1e-4)


def test_one_load_behind_two_resistors():
    branches = [("feed", "a", 1.0), ("a", "b", 2.0), ("feed", "b", 3.0)]
    # 3 ohm across 3 ohm
    assert gate_feed.spread_resistance(branches, {"b": 1.0}, ["feed"]) == pytest.approx(1.5)


def test_unequal_loads_weigh_their_drops():
    branches = [("feed", "near", 1.0), ("near", "far", 1.0)]
    # drops per ampere: 1 at near, 1 plus the far share at far
    heavy_far = gate_feed.spread_resistance(branches, {"near": 1.0, "far": 3.0}, ["feed"])
    heavy_near = gate_feed.spread_resistance(branches, {"near": 3.0, "far": 1.0}, ["feed"])
    assert heavy_far == pytest.approx(1.0 + 0.75 ** 2)
    assert heavy_near == pytest.approx(1.0 + 0.25 ** 2)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ohm", [0.0, -1.0, float("nan"), float("inf")])
def test_bad_resistance_is_rejected(ohm):
    with pytest.raises(ValueError):
        gate_feed.spread_resistance([("feed", "a", ohm)], {"a": 1.0}, ["feed"])


def test_missing_feed_is_rejected():
    with pytest.raises(ValueError):
        gate_feed.spread_resistance([("feed", "a", 1.0)], {"a": 1.0}, [])


def test_island_is_rejected():
    branches = [("feed", "a", 1.0), ("b", "c", 1.0)]
    with pytest.raises(ValueError):
        gate_feed.spread_resistance(branches, {"a": 1.0, "c": 1.0}, ["feed"])


def test_short_stitch_list_is_rejected():
    with pytest.raises(ValueError):
        gate_feed.m1_gate_resistance(stitches=gate_feed.STITCHES[:-1])


# ------------------------------------------------------------------------------
# Drawn feed
# ------------------------------------------------------------------------------
def test_drawn_feed_value():
    value = gate_feed.m1_gate_resistance()
    assert 0.34 < value < 0.40


def test_pad_contacts_add_their_share():
    # each of the 224 loads sits behind its own mcon, which adds exactly 9.3 ohm / 224
    without = gate_feed.m1_gate_resistance(pad_contact=1e-9)
    assert gate_feed.m1_gate_resistance() - without == pytest.approx(9.3 / 224, rel=1e-4)


def test_narrow_spine_costs_more():
    assert gate_feed.m1_gate_resistance(metal4_spine=1.0) > gate_feed.m1_gate_resistance() + 0.1


def layer(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))


def test_drawn_stitches_match_the_network():
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.top_cell()
    dbu = layout.dbu
    spine = db.Region(db.DBox(*STITCH_BOX).to_itype(dbu))

    patches = (layer(layout, cell, MET2) & spine).merged()
    counts = []
    for patch in sorted(patches.each(), key=lambda polygon: polygon.bbox().bottom):
        area = db.Region(patch)
        cuts = tuple((layer(layout, cell, via) & area).count() for via in (VIA1, VIA2, VIA3))
        if cuts[1]:
            counts.append(cuts)
    assert counts == [tuple(cuts) for cuts in gate_feed.STITCHES]

    # width across the lowest src strap, clear of the stitches
    upper = layer(layout, cell, MET4) & db.Region(db.DBox(*UPPER_BOX).to_itype(dbu))
    across = (upper & db.Region(db.DBox(UPPER_BOX[0], 0.9, UPPER_BOX[2], 1.1).to_itype(dbu))).bbox()
    assert across.to_dtype(dbu).width() == pytest.approx(gate_feed.METAL4_SPINE, abs=1e-3)
    box = upper.merged().bbox().to_dtype(dbu)
    assert box.top == pytest.approx(gate_feed.RAIL_Y[-1] + gate_feed.RAIL_WIDTH[-1] / 2, abs=1e-3)

    labels = [text for text in db.Texts(cell.begin_shapes_rec(layout.layer(*MET4_LABEL))).each()
              if text.string == "gate"]
    assert len(labels) == 1 and upper.interacting(db.Region(db.Box(labels[0].position(),
                                                                  labels[0].position()).enlarged(1))).count()
    assert labels[0].position().y * dbu == pytest.approx(gate_feed.LANDING_Y, abs=1e-3)

    # one mcon on every gate pad of the rails
    rails = layer(layout, cell, MET1).merged().interacting(
        db.Region(db.DBox(-0.95, 10.0, -0.85, 10.1).to_itype(dbu)))
    pads = layer(layout, cell, MCON) & rails
    loads = gate_feed.m1_gate_network()[1]
    assert pads.count() == len(loads) == 224
