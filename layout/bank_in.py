# ==============================================================================
# bank_in.py  Placement, straps and ports of the input bank
# ==============================================================================

import os

import klayout.db as db

DEVICES = "build/dev"
OUTPUT  = "build/gds/bank_in.gds"

# ------------------------------------------------------------------------------
# Counts and placement
# ------------------------------------------------------------------------------
# Array position (column, row) of every MIM cell, by unit. Row 0 is nearest the
# switches, and the first cell listed carries the unit's tab.
UNITS = {
    2: [(1, 0), (0, 0), (0, 1), (1, 1)],
    1: [(2, 0), (2, 1)],
    0: [(3, 0)],
}

PLATE_GAP      = 1.2    # metal3 between plates (capm.2b)
MID_BRIDGE     = 3.0    # metal4 joining neighbouring top plates
PLATE_BRIDGE   = 3.0    # metal3 joining cells of one unit
TAB_WIDTH      = 2.0    # metal3 from a unit's bottom plate to its switch
FIXED_TAB      = 6.0    # metal3 from the fixed plate to the rf_in bus
SWITCH_DROP    = 2.6    # tab start to switch top
BAR_HEIGHT     = 0.6    # metal2 drain and source straps
RAIL_WIDTH     = 0.6    # vss and vdd, metal1
BUS_WIDTH      = 1.6    # rf_in, metal3
TRACK_PITCH    = 1.0    # gate tracks, metal1
NODE_PITCH     = 1.2    # unit node tracks, metal2
RESISTOR_PITCH = 3.0
RESISTOR_STEP  = 5.0    # stagger of the resistors, one inverter apart
INVERTER_GAP   = 1.2    # nfet outline to pfet outline

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2 = (68, 44), (69, 44)
DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut, space, enclosure, metal below, metal above
VIA_RULES = {
    VIA1: (0.15, 0.17, 0.085, MET1, MET2),
    VIA2: (0.20, 0.20, 0.085, MET2, MET3),
}

GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bank_in")


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def paint(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(box(x1, y1, x2, y2))


def via(cut, x1, y1, x2, y2):
    size, space, enclosure, below, above = VIA_RULES[cut]
    area = box(x1, y1, x2, y2)
    columns = max(1, int((area.width() - 2 * enclosure + space + 1e-6) // (size + space)))
    rows = max(1, int((area.height() - 2 * enclosure + space + 1e-6) // (size + space)))
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    x0 = snap(area.center().x - span_x / 2)
    y0 = snap(area.center().y - span_y / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * (size + space)
            y = y0 + row * (size + space)
            paint(cut, x, y, x + size, y + size)
    cover = area + box(x0 - enclosure, y0 - enclosure, x0 + span_x + enclosure, y0 + span_y + enclosure)
    for metal in (below, above):
        paint(metal, cover.left, cover.bottom, cover.right, cover.top)


def label(metal, text, x, y):
    top.shapes(layout.layer(*LABEL[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
class Device:
    def __init__(self, name):
        source = db.Layout()
        source.read(os.path.join(DEVICES, name + ".gds"))
        origin = source.top_cell()
        origin.flatten(True)
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(origin)
        self.outline = self.cell.dbbox()
        self.shapes = {}
        for index in source.layer_indexes():
            info = source.get_info(index)
            region = db.Region(origin.begin_shapes_rec(index)).merged()
            self.shapes[(info.layer, info.datatype)] = sorted(
                (polygon.bbox().to_dtype(source.dbu) for polygon in region.each()),
                key=lambda shape: (shape.left, shape.bottom))

    def at(self, rotation, mirror, anchor, corner):
        """Transform that puts the turned `anchor` box's lower left at `corner`."""
        moved = db.DTrans(rotation, mirror, 0, 0) * anchor
        return Placed(self, db.DTrans(rotation, mirror, snap(corner[0] - moved.left),
                                      snap(corner[1] - moved.bottom)))


class Placed:
    def __init__(self, device, transform):
        self.device = device
        self.transform = transform

    def insert(self):
        top.insert(db.DCellInstArray(self.device.cell.cell_index(), self.transform))
        return self

    def boxes(self, layer):
        return [self.transform * shape for shape in self.device.shapes.get(layer, [])]

    def outline(self):
        return self.transform * self.device.outline

    def mos(self):
        """Source and drain strips, gate pads and guard strip on metal1."""
        diffusion = self.boxes(DIFF)[0]
        strips, pads, guard = [], [], None
        for shape in self.boxes(MET1):
            if shape.height() < 1.0 and shape.width() < 1.0:
                pads.append(shape)
            elif shape.overlaps(diffusion):
                strips.append(shape)
            else:
                guard = shape
        strips.sort(key=lambda shape: shape.left)
        return strips, pads, guard


def strip_via(strip, y):
    # a 0.23 um strip needs a 0.26 x 0.32 um metal1 patch under via1
    x = strip.center().x
    paint(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    paint(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    paint(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


mim_cell  = Device("mim_cell")
mim_fixed = Device("mim_fixed")
switches  = {unit: Device(f"switch{unit}") for unit in UNITS}
nfet      = Device("inv_n")
pfet      = Device("inv_p")
bias      = Device("bias")

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------
# The generator draws each bottom contact on one side. Row 0 turns it down and
# row 1 up, so that top plates face each other across every gap.
cell_capm = mim_cell.shapes[CAPM][0]
surround  = cell_capm.left - mim_cell.shapes[MET3][0].left
plate     = cell_capm.width() + 2 * surround
pitch     = plate + PLATE_GAP

cells = {}
for unit, positions in UNITS.items():
    for column, row in positions:
        rotation = 3 if row == 0 else 1
        corner = (column * pitch + surround, row * pitch + surround)
        cells[(column, row)] = (unit, mim_cell.at(rotation, False, cell_capm, corner).insert())

fixed_capm   = mim_fixed.shapes[CAPM][0]
fixed_plate  = fixed_capm.width() + 2 * surround
fixed_left   = -PLATE_GAP - fixed_plate
fixed_bottom = (2 * plate + PLATE_GAP - fixed_plate) / 2
fixed = mim_fixed.at(2, False, fixed_capm,
                     (fixed_left + surround, fixed_bottom + surround)).insert()


def top_plate(placed):
    capm = placed.boxes(CAPM)[0]
    return [shape for shape in placed.boxes(MET4) if shape.overlaps(capm)][0]


# top plates: every neighbour, whatever its unit
for (column, row), (unit, placed) in cells.items():
    here = top_plate(placed)
    right = cells.get((column + 1, row))
    if right:
        there = top_plate(right[1])
        y = here.center().y
        paint(MET4, here.right - 0.5, y - MID_BRIDGE / 2, there.left + 0.5, y + MID_BRIDGE / 2)
    above = cells.get((column, row + 1))
    if above:
        there = top_plate(above[1])
        x = here.center().x
        paint(MET4, x - MID_BRIDGE / 2, here.top - 0.5, x + MID_BRIDGE / 2, there.bottom + 0.5)
    if column == 0:
        there = top_plate(fixed)
        y = here.center().y
        paint(MET4, there.right - 0.5, y - MID_BRIDGE / 2, here.left + 0.5, y + MID_BRIDGE / 2)

# bottom plates: neighbours within one unit
for (column, row), (unit, placed) in cells.items():
    here = placed.boxes(CAPM)[0]
    for step in ((1, 0), (0, 1)):
        other = cells.get((column + step[0], row + step[1]))
        if not other or other[0] != unit:
            continue
        there = other[1].boxes(CAPM)[0]
        if step == (1, 0):
            y = here.center().y
            paint(MET3, here.right, y - PLATE_BRIDGE / 2, there.left, y + PLATE_BRIDGE / 2)
        else:
            x = here.center().x
            paint(MET3, x - PLATE_BRIDGE / 2, here.top, x + PLATE_BRIDGE / 2, there.bottom)

mid = top_plate(fixed)
label(MET4, "mid", mid.center().x, mid.center().y)

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Odd strips are the unit node and even strips rf_in. Gate pads alternate ends
# at this length, so both pad rows are joined by a frame on the left.
array_bottom = min(shape.bottom for _, placed in cells.values() for shape in placed.boxes(MET3))
switch_top = array_bottom - SWITCH_DROP
nodes, gates, sources, guards = {}, {}, {}, []
lowest = switch_top

for unit, positions in UNITS.items():
    device = switches[unit]
    node_x = cells[positions[0]][1].boxes(CAPM)[0].center().x
    trial = device.at(0, False, device.outline, (0, 0))
    guard_x = trial.mos()[2].right
    placed = device.at(0, False, device.outline,
                       (node_x - 0.9 - guard_x, switch_top - device.outline.height())).insert()
    strips, pads, guard = placed.mos()
    diffusion = placed.boxes(DIFF)[0]

    # drain strap, out past the guard strip to the node riser
    node_y = strips[0].top - BAR_HEIGHT / 2 - 0.05
    for strip in strips[1::2]:
        strip_via(strip, node_y)
    paint(MET2, strips[1].left - 0.03, node_y - BAR_HEIGHT / 2, node_x, node_y + BAR_HEIGHT / 2)

    # source strap
    source_y = strips[0].bottom + BAR_HEIGHT / 2 + 0.05
    for strip in strips[0::2]:
        strip_via(strip, source_y)
    paint(MET2, strips[0].left - 0.03, source_y - BAR_HEIGHT / 2, strips[-1].right + 0.03,
          source_y + BAR_HEIGHT / 2)
    sources[unit] = ((strips[0].left + strips[-1].right) / 2, source_y)

    # gate frame with via1 at its foot
    frame_x = diffusion.left - 0.9
    middle = diffusion.center().y
    lower = [pad for pad in pads if pad.top < middle]
    upper = [pad for pad in pads if pad.bottom > middle]
    for row in (lower, upper):
        paint(MET1, frame_x, row[0].bottom, max(pad.right for pad in row), row[0].top)
    foot = placed.outline().bottom - 0.7
    paint(MET1, frame_x, foot, frame_x + 0.4, upper[0].top)
    via(VIA1, frame_x - 0.03, foot, frame_x + 0.43, foot + 0.4)
    gates[unit] = (frame_x + 0.2, foot)

    # node riser to the unit's tab
    paint(MET3, node_x - TAB_WIDTH / 2, array_bottom, node_x + TAB_WIDTH / 2, switch_top + 0.2)
    via(VIA2, node_x - TAB_WIDTH / 2, switch_top + 0.2, node_x + TAB_WIDTH / 2, switch_top + 1.2)
    paint(MET2, node_x - 0.5, node_y - BAR_HEIGHT / 2, node_x + 0.5, switch_top + 1.2)
    nodes[unit] = node_x
    guards.append(guard)
    lowest = min(lowest, foot, placed.outline().bottom)

# ------------------------------------------------------------------------------
# Rails, bus and tracks
# ------------------------------------------------------------------------------
rail_top = lowest - 0.5
rail_bottom = rail_top - RAIL_WIDTH
rail_y = (rail_top + rail_bottom) / 2
gate_track = {unit: rail_bottom - BUS_WIDTH / 2 - 0.6 - rank * TRACK_PITCH
              for rank, unit in enumerate(sorted(UNITS))}
node_track = {unit: min(gate_track.values()) - 1.2 - rank * NODE_PITCH
              for rank, unit in enumerate(sorted(UNITS, reverse=True))}

# rf_in: fixed plate tab, bus along the rail, a riser from each source strap
fixed_x = fixed.boxes(CAPM)[0].center().x
fixed_metal3 = max(fixed.boxes(MET3), key=lambda shape: shape.area())
bus_bottom = rail_y - BUS_WIDTH / 2
paint(MET3, fixed_x - FIXED_TAB / 2, bus_bottom, fixed_x + FIXED_TAB / 2, fixed_metal3.bottom + 0.5)
paint(MET3, fixed_x - FIXED_TAB / 2, bus_bottom, max(x for x, _ in sources.values()) + 0.5,
      bus_bottom + BUS_WIDTH)
for x, y in sources.values():
    paint(MET2, x - 0.5, bus_bottom, x + 0.5, y)
    via(VIA2, x - 0.5, bus_bottom, x + 0.5, bus_bottom + BUS_WIDTH)
label(MET3, "rf_in", fixed_x, bus_bottom + BUS_WIDTH / 2)

# switch guards down to vss
for guard in guards:
    paint(MET1, guard.left, rail_bottom, guard.right, guard.bottom + 0.5)

# gate risers to their tracks
for unit, (x, foot) in gates.items():
    paint(MET2, x - 0.2, gate_track[unit] - 0.2, x + 0.2, foot + 0.4)
    via(VIA1, x - 0.23, gate_track[unit] - 0.2, x + 0.23, gate_track[unit] + 0.2)

# ------------------------------------------------------------------------------
# Bias resistors
# ------------------------------------------------------------------------------
# Turned level and staggered, so that each end is reached from above without
# crossing another resistor's contact.
resistor = bias.shapes[POLY][0]
resistor_top = min(node_track.values()) - 1.5
node_ends, bit_ends = {}, {}
for rank, unit in enumerate(sorted(UNITS)):
    corner = (fixed_left + (len(UNITS) - 1 - rank) * RESISTOR_STEP,
              resistor_top - resistor.width() - rank * RESISTOR_PITCH)
    placed = bias.at(1, False, resistor, corner).insert()
    contacts = sorted(placed.boxes(MET1), key=lambda shape: shape.left)
    node_ends[unit], bit_ends[unit] = contacts[0], contacts[-1]

for unit, contact in node_ends.items():
    x = contact.center().x
    y = node_track[unit]
    paint(MET2, x - 0.25, y - 0.25, nodes[unit] + 0.5, y + 0.25)
    paint(MET2, nodes[unit] - 0.5, y - 0.25, nodes[unit] + 0.5, switch_top - 0.2)
    paint(MET2, x - 0.25, contact.center().y, x + 0.25, y + 0.25)
    via(VIA1, x - 0.25, contact.center().y - 0.2, x + 0.25, contact.center().y + 0.2)

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
# The nfet is turned over so that its gate pad faces the pfet's. Sources then
# run straight to the rails and the drains leave through metal2.
vdd_bottom = None
for unit, contact in bit_ends.items():
    bit_x = contact.center().x
    origin_x = bit_x + 0.7
    n = nfet.at(0, True, nfet.outline, (origin_x + nfet.outline.left, rail_top + 0.5)).insert()
    p_bottom = n.outline().top + INVERTER_GAP
    p = pfet.at(0, False, pfet.outline, (origin_x + pfet.outline.left, p_bottom)).insert()
    n_strips, n_pads, n_guard = n.mos()
    p_strips, p_pads, p_guard = p.mos()
    vdd_bottom = p.outline().top + 0.5

    # gate link and bit riser
    paint(MET1, n_pads[0].left, n_pads[0].bottom, n_pads[0].right, p_pads[0].top)
    stub = (n.outline().top + p.outline().bottom) / 2
    paint(MET1, bit_x - 0.2, stub - 0.2, n_pads[0].right, stub + 0.2)
    via(VIA1, bit_x - 0.23, stub - 0.2, bit_x + 0.23, stub + 0.2)
    paint(MET2, bit_x - 0.2, contact.center().y, bit_x + 0.2, stub + 0.2)
    via(VIA1, bit_x - 0.25, contact.center().y - 0.2, bit_x + 0.25, contact.center().y + 0.2)
    label(MET2, f"b{unit}", bit_x, stub - 1.0)

    # sources and guards to the rails
    paint(MET1, n_strips[0].left, rail_bottom, n_strips[0].right, n_strips[0].top)
    paint(MET1, n_guard.left, rail_bottom, n_guard.right, n_guard.top)
    paint(MET1, p_strips[0].left, p_strips[0].bottom, p_strips[0].right, vdd_bottom + RAIL_WIDTH)
    paint(MET1, p_guard.left, p_guard.bottom, p_guard.right, vdd_bottom + RAIL_WIDTH)

    # drains to the gate track
    drain_x = n_strips[1].center().x
    strip_via(n_strips[1], n_strips[1].center().y)
    strip_via(p_strips[1], p_strips[1].bottom + 0.25)
    paint(MET2, drain_x - 0.13, gate_track[unit] - 0.2, drain_x + 0.13, p_strips[1].bottom + 0.41)
    via(VIA1, drain_x - 0.23, gate_track[unit] - 0.2, drain_x + 0.23, gate_track[unit] + 0.2)
    paint(MET1, gates[unit][0] - 0.23, gate_track[unit] - 0.2, drain_x, gate_track[unit] + 0.2)

left_guard = min(guard.left for guard in guards)
right_end = max(contact.right for contact in bit_ends.values()) + 3.0
paint(MET1, left_guard, rail_bottom, right_end, rail_top)
paint(MET1, min(c.center().x for c in bit_ends.values()), vdd_bottom, right_end, vdd_bottom + RAIL_WIDTH)
label(MET1, "vss", right_end - 0.5, rail_y)
label(MET1, "vdd", right_end - 0.5, vdd_bottom + RAIL_WIDTH / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
top.flatten(True)
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
