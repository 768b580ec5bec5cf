# ==============================================================================
# test_current_density.py  Strap and bus current density of lna_core
# ==============================================================================

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/lna_core.gds"

DIFF = (65, 20)
METALS = {"metal2": ((69, 20), 0.125), "metal3": ((70, 20), 0.047)}
LABELS = {"src": (69, 5), "tank": (69, 5)}

# Highest core current of the corners, with margin over the replica's 6.4 mA
CURRENT_MA = 6.5

# The kit's tech LEF (sky130_fd_sc_hd__nom.tlef) gives an average limit of
# 2.8 mA/um on metal1 and metal2 and 6.8 mA/um on metal3 and metal4 at Tj 90 C.
# Taken to 125 C by Black's law (n = 2, 0.9 eV) they fall by a factor of 0.28.
# Metal3 and metal4 are also held to the customary 1 mA/um.
LIMIT_MA_PER_UM = {"metal2": 0.78, "metal3": 1.0}

M1_ROWS, M2_ROWS = 8, 4
STEP = 0.01


# ------------------------------------------------------------------------------
# Drawn geometry
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawn():
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.top_cell()
    metal = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()
             for name, (pair, _) in METALS.items()}
    rows = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in
                   db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).merged().each()),
                  key=lambda box: (box.left, box.bottom))
    m1 = [box for box in rows if abs(box.left - rows[0].left) < 1e-3]
    m2 = [box for box in rows if box not in m1]
    assert (len(m1), len(m2)) == (M1_ROWS, M2_ROWS), "M1 and M2 rows not found"
    labels = {}
    for name, pair in LABELS.items():
        found = [text.position().to_dtype(layout.dbu) for text in
                 db.Texts(cell.begin_shapes_rec(layout.layer(*pair))).each() if text.string == name]
        assert len(found) == 1, f"one {name} label on metal2 expected"
        labels[name] = found[0]
    return {"layout": layout, "metal": metal, "m1": m1, "m2": m2, "labels": labels}


def crossing(drawn, x1, y1, x2, y2):
    """Metal intervals (um) on a line, by layer, as (start, end) along the line."""
    dbu = drawn["layout"].dbu
    line = db.Region(db.DBox(x1, y1, x2 + (STEP if x1 == x2 else 0),
                             y2 + (STEP if y1 == y2 else 0)).to_itype(dbu))
    found = {}
    for name, region in drawn["metal"].items():
        boxes = [polygon.bbox().to_dtype(dbu) for polygon in (region & line).merged().each()]
        along = [(box.bottom, box.top) if x1 == x2 else (box.left, box.right) for box in boxes]
        found[name] = sorted(along)
    return found


def within(intervals, low, high):
    return sum(max(0.0, min(end, high) - max(start, low)) for start, end in intervals)


def densities(current, widths):
    """Current density by layer of a stack, shared by sheet conductance."""
    conductance = {name: width / METALS[name][1] for name, width in widths.items()}
    total = sum(conductance.values())
    assert total > 0, "no metal where a conductor was expected"
    return {name: current * conductance[name] / total / widths[name]
            for name in widths if widths[name] > 0}


# ------------------------------------------------------------------------------
# Straps, buses and exits
# ------------------------------------------------------------------------------
def straps(drawn, rows, x, current):
    """One conductor a row, read where the strap leaves its row toward its bus."""
    cut = crossing(drawn, x, rows[0].bottom - 1.0, x, rows[-1].top + 1.0)
    pieces = sum(len(intervals) for intervals in cut.values())
    conductors = []
    for row, box in enumerate(rows):
        widths = {name: within(intervals, box.bottom, box.top) for name, intervals in cut.items()}
        conductors.append((row, current, widths))
    counted = sum(1 for _, _, widths in conductors for width in widths.values() if width > 0)
    assert counted == pieces, f"metal at x = {x:g} um outside the rows' straps"
    assert len(cut["metal2"]) == len(rows), f"one metal2 strap a row expected at x = {x:g} um"
    return conductors, cut["metal2"]


def exit_span(drawn, port):
    label = drawn["labels"][port]
    cut = crossing(drawn, label.x, label.y - 20.0, label.x, label.y + 20.0)
    spans = [span for span in cut["metal2"] if span[0] <= label.y <= span[1]]
    assert len(spans) == 1, f"no metal2 exit under the {port} label"
    return spans[0], cut


def bus_sections(drawn, port, strap_rows, x1, x2):
    """Bus just below and just above the exit, with the current of every row beyond."""
    (low, high), _ = exit_span(drawn, port)
    sections = []
    for y, beyond in ((low - 0.1, [box for box in strap_rows if box[0] < low - 0.1]),
                      (high + 0.1, [box for box in strap_rows if box[1] > high + 0.1])):
        # the bus alone carries metal3, so its metal3 bounds the section
        cut = crossing(drawn, x1, y, x2, y)
        assert len(cut["metal3"]) == 1, f"one {port} bus expected at y = {y:g} um"
        start, end = cut["metal3"][0]
        widths = {name: within(intervals, start, end) for name, intervals in cut.items()}
        sections.append((y, len(beyond) * CURRENT_MA / len(strap_rows), widths))
    return sections


def table(drawn):
    m1, m2 = drawn["m1"], drawn["m2"]
    m1_left, m1_right = m1[0].left, m1[0].right
    m2_left, m2_right = m2[0].left, m2[0].right
    rows = []

    # M1 source straps cross into the src bus left of the gate stitches
    lines = [("M1", "src", m1, m1_left - 1.8, M1_ROWS), ("M1", "drain", m1, m1_right + 0.45, M1_ROWS),
             ("M2", "drain1", m2, m2_left - 0.3, M2_ROWS), ("M2", "tank", m2, m2_right + 0.2, M2_ROWS)]
    spans = {}
    for device, net, boxes, x, count in lines:
        conductors, spans[device, net] = straps(drawn, boxes, x, CURRENT_MA / count)
        for row, current, widths in conductors:
            rows.append((f"{device} row {row} {net} strap", current, widths))

    # tank bus and exit
    tank = drawn["labels"]["tank"]
    for y, current, widths in bus_sections(drawn, "tank", spans["M2", "tank"], m2_right + 1.0, tank.x - 1.0):
        rows.append((f"tank bus at y {y:.2f}", current, widths))
    (low, high), cut = exit_span(drawn, "tank")
    widths = {name: within(intervals, low, high) for name, intervals in
              crossing(drawn, tank.x - 0.2, low - 1.0, tank.x - 0.2, high + 1.0).items()}
    rows.append(("tank exit", CURRENT_MA, widths))

    # src bus and exit
    src = drawn["labels"]["src"]
    for y, current, widths in bus_sections(drawn, "src", spans["M1", "src"], src.x + 1.0, m1_left - 1.9):
        rows.append((f"src bus at y {y:.2f}", current, widths))
    (low, high), _ = exit_span(drawn, "src")
    widths = {name: within(intervals, low, high) for name, intervals in
              crossing(drawn, src.x + 0.2, low - 1.0, src.x + 0.2, high + 1.0).items()}
    rows.append(("src exit", CURRENT_MA, widths))
    return rows


# ------------------------------------------------------------------------------
# Check at the highest core current
# ------------------------------------------------------------------------------
def test_straps_and_buses_within_limits(drawn):
    rows = table(drawn)
    print(f"\n{'conductor':28s} {'mA':>6s} {'metal2 um':>10s} {'metal3 um':>10s} "
          f"{'metal2 mA/um':>13s} {'metal3 mA/um':>13s}")
    over = []
    for name, current, widths in rows:
        density = densities(current, widths)
        print(f"{name:28s} {current:6.3f} {widths['metal2']:10.2f} {widths['metal3']:10.2f} "
              f"{density.get('metal2', 0.0):13.3f} {density.get('metal3', 0.0):13.3f}")
        over += [f"{name} {layer} {value:.3f} mA/um" for layer, value in density.items()
                 if value > LIMIT_MA_PER_UM[layer]]
    assert len(rows) == 2 * M1_ROWS + 2 * M2_ROWS + 6
    assert not over, "over the limit: " + ", ".join(over)
