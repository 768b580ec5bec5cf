# ==============================================================================
# bank_in.py  Placement, straps and ports of the input bank
# ==============================================================================

import itertools
import math
import os

import klayout.db as db

import schematic

MIM     = "sky130_fd_pr__cap_mim_m3_1"
NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8"
HIGH_PO = "sky130_fd_pr__res_high_po"

# ------------------------------------------------------------------------------
# Counts and placement
# ------------------------------------------------------------------------------
# Array position (column, row) of every MIM cell, by unit, the same in the mid
# and rf_in arrays. Row 0 is nearest the switches, and the first cell listed
# carries the unit's mid-side tab.
UNITS = {
    2: [(0, 0), (1, 0), (0, 1), (1, 1)],
    1: [(2, 0), (2, 1)],
    0: [(3, 0)],
}

PLATE_GAP      = 1.2    # metal3 between plates (capm.2b)
MID_BRIDGE     = 3.0    # metal4 joining neighbouring top plates
PLATE_BRIDGE   = 3.0    # metal3 joining cells of one unit
TAB_WIDTH      = 2.0    # metal3 from a bottom plate to its switch
FIXED_TAB      = 3.0    # metal3 from the fixed plate down to the rf_in array
SWITCH_DROP    = 2.6    # tab start to switch top
BAR_HEIGHT     = 0.6    # metal2 straps of the inverters
STRAP_VIAS     = 6      # via1 per switch finger strip
PAD_SIZE       = 2.0    # via2 pads of the switch nodes
RAIL_WIDTH     = 0.6    # vss and vgh, metal1
TRACK_PITCH    = 1.0    # gate tracks, metal1
RESISTOR_PITCH = 1.27   # rpm of neighbouring resistors abut
STRIP_GAP      = 1.5    # resistor strip to the rf_in array
INVERTER_GAP   = 1.2    # nfet outline to pfet outline

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
arguments = schematic.options("bank_in")
devices = schematic.read(arguments.schematic, "bank_in")


def cells(first, second):
    """Square MIM cells of one size from node first to node second, by unit."""
    group = {unit: schematic.between(devices, MIM, first, f"{second}{unit}") for unit in UNITS}
    for unit, found in group.items():
        if len(found) != len(UNITS[unit]):
            raise schematic.SchematicError(f"unit {unit} has {len(found)} MIM cells from {first} to "
                                           f"{second}{unit}, the array {len(UNITS[unit])}")
    w, l = schematic.same([cell for found in group.values() for cell in found], "w", "l")
    if w != l:
        raise schematic.SchematicError(f"MIM cells from {first} are drawn square, not {w:g} x {l:g}")
    return {"w": w, "l": l}


fixed_part = schematic.between(devices, MIM, "mid", "rf_in")
if len(fixed_part) != 1:
    raise schematic.SchematicError(f"the fixed part is one MIM from mid to rf_in, not {len(fixed_part)}")
inverters = {kind: [schematic.find(devices, f"x{kind}{unit}", model) for unit in UNITS]
             for kind, model in (("n", NFET), ("p", PFET))}
resistors = [schematic.find(devices, f"xr{side}{unit}", HIGH_PO) for unit in UNITS for side in "ab"]
schematic.same(resistors, "w", "l")

GENERATORS = [
    ("mim_mid", MIM, cells("mid", "na")),
    ("mim_rf", MIM, cells("rf_in", "nb")),
    ("mim_fixed", MIM, {"w": fixed_part[0].size("w"), "l": fixed_part[0].size("l")}),
]
for unit in sorted(UNITS):
    switch = schematic.find(devices, f"xsw{unit}", NFET)
    finger, count = switch.fingers()
    GENERATORS.append((f"switch{unit}", NFET, {"w": finger, "l": switch.size("l"), "nf": count,
                                                "guard": 1, "full_metal": 1, "viagr": 100}))
for kind, model in (("n", NFET), ("p", PFET)):
    w, l = schematic.same(inverters[kind], "w", "l")
    if any(found.sizes.get("nf", 1) != 1 for found in inverters[kind]):
        raise schematic.SchematicError("the bit inverters are drawn with one finger")
    GENERATORS.append((f"inv_{kind}", model, {"w": w, "l": l, "nf": 1, "guard": 1, "full_metal": 1,
                                              "viagr": 100, "topc": 0}))
GENERATORS.append(("bias", HIGH_PO + "_0p35", {"l": schematic.high_po_length(resistors[0]), "guard": 0}))

if arguments.generators:
    schematic.print_generators(GENERATORS, arguments.devices)
    raise SystemExit

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut, space, enclosure, metal below, metal above
VIA_RULES = {
    VIA1: (0.15, 0.17, 0.085, MET1, MET2),
    VIA2: (0.20, 0.20, 0.085, MET2, MET3),
    VIA3: (0.20, 0.20, 0.090, MET3, MET4),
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
        source.read(os.path.join(arguments.devices, name + ".gds"))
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


def column_height(count):
    size, space, enclosure = VIA_RULES[VIA1][:3]
    return count * size + (count - 1) * space + 2 * enclosure


def strip_column(strip, y, count):
    """A column of via1 on a finger strip, centred at y, on its metal1 patch."""
    size, space = VIA_RULES[VIA1][:2]
    height = column_height(count)
    x = strip.center().x
    paint(MET1, x - 0.13, y - height / 2, x + 0.13, y + height / 2)
    for rank in range(count):
        bottom = y - height / 2 + (height - count * size - (count - 1) * space) / 2 + rank * (size + space)
        paint(VIA1, x - size / 2, bottom, x + size / 2, bottom + size)


mim_mid   = Device("mim_mid")
mim_rf    = Device("mim_rf")
mim_fixed = Device("mim_fixed")
switches  = {unit: Device(f"switch{unit}") for unit in UNITS}
nfet      = Device("inv_n")
pfet      = Device("inv_p")
bias      = Device("bias")

surround = mim_mid.shapes[CAPM][0].left - mim_mid.shapes[MET3][0].left


def top_plate(placed):
    capm = placed.boxes(CAPM)[0]
    return [shape for shape in placed.boxes(MET4) if shape.overlaps(capm)][0]


def join_top_plates(cells):
    for (column, row), (unit, placed) in cells.items():
        here = top_plate(placed)
        right = cells.get((column + 1, row))
        if right:
            there = top_plate(right[1])
            y = here.center().y
            paint(MET4, here.right - 0.5, y - MID_BRIDGE / 2, there.left + 0.5, y + MID_BRIDGE / 2)
        beside = cells.get((column, row + 1))
        if beside:
            there = top_plate(beside[1])
            x = here.center().x
            lower, upper = sorted((here, there), key=lambda shape: shape.bottom)
            paint(MET4, x - MID_BRIDGE / 2, lower.top - 0.5, x + MID_BRIDGE / 2, upper.bottom + 0.5)


def join_bottom_plates(cells):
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
                lower, upper = sorted((here, there), key=lambda shape: shape.bottom)
                paint(MET3, x - PLATE_BRIDGE / 2, lower.top, x + PLATE_BRIDGE / 2, upper.bottom)


# ------------------------------------------------------------------------------
# Mid array
# ------------------------------------------------------------------------------
# The generator draws each bottom contact on one side. Row 0 turns it down and
# row 1 up, so that top plates face each other across every gap.
mid_capm  = mim_mid.shapes[CAPM][0]
mid_plate = mid_capm.width() + 2 * surround
mid_pitch = mid_plate + PLATE_GAP

mid_cells = {}
for unit, positions in UNITS.items():
    for column, row in positions:
        rotation = 3 if row == 0 else 1
        corner = (column * mid_pitch + surround, row * mid_pitch + surround)
        mid_cells[(column, row)] = (unit, mim_mid.at(rotation, False, mid_capm, corner).insert())

# the fixed plate closes the array on the right, bottom contact outward
columns     = 1 + max(column for column, _ in mid_cells)
fixed_capm  = mim_fixed.shapes[CAPM][0]
fixed_left  = columns * mid_pitch
fixed = mim_fixed.at(0, False, fixed_capm, (fixed_left + surround, surround)).insert()

join_top_plates(mid_cells)
join_bottom_plates(mid_cells)
neighbour = top_plate(mid_cells[(columns - 1, 0)][1])
mid = top_plate(fixed)
y = neighbour.center().y
paint(MET4, neighbour.right - 0.5, y - MID_BRIDGE / 2, mid.left + 0.5, y + MID_BRIDGE / 2)
label(MET4, "mid", mid.center().x, mid.center().y)

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Odd strips are the mid-side node and even strips the rf_in-side node. Gate
# pads alternate ends at this length, so both pad rows are joined by a frame on
# the left.
array_bottom = min(shape.bottom for _, placed in mid_cells.values() for shape in placed.boxes(MET3))
switch_top = array_bottom - SWITCH_DROP
mid_nodes, rf_nodes, gates, guards = {}, {}, {}, []
lowest = switch_top

for unit, positions in UNITS.items():
    device = switches[unit]
    node_x = mid_cells[positions[0]][1].boxes(CAPM)[0].center().x
    trial = device.at(0, False, device.outline, (0, 0))
    guard_x = trial.mos()[2].right
    placed = device.at(0, False, device.outline,
                       (node_x - 0.9 - guard_x, switch_top - device.outline.height())).insert()
    strips, pads, guard = placed.mos()
    diffusion = placed.boxes(DIFF)[0]
    bottom = placed.outline().bottom

    # drain strap, a via1 column on every strip, out past the guard strip to
    # the mid-side riser
    height = column_height(STRAP_VIAS)
    node_y = strips[0].top - height / 2 - 0.05
    for strip in strips[1::2]:
        strip_column(strip, node_y, STRAP_VIAS)
    paint(MET2, strips[1].left - 0.03, node_y - height / 2, node_x, node_y + height / 2)
    paint(MET3, node_x - TAB_WIDTH / 2, array_bottom, node_x + TAB_WIDTH / 2, switch_top + 0.2)
    via(VIA2, node_x - PAD_SIZE / 2, switch_top + 0.2, node_x + PAD_SIZE / 2, switch_top + 0.2 + PAD_SIZE)
    paint(MET2, node_x - PAD_SIZE / 2, node_y - height / 2, node_x + PAD_SIZE / 2, switch_top + 0.2 + PAD_SIZE)
    mid_nodes[unit] = node_x

    # source strap, down to the rf_in-side tab below the device
    source_y = strips[0].bottom + height / 2 + 0.05
    for strip in strips[0::2]:
        strip_column(strip, source_y, STRAP_VIAS)
    paint(MET2, strips[0].left - 0.03, source_y - height / 2, strips[-1].right + 0.03, source_y + height / 2)
    rf_x = (strips[0].left + strips[-1].right) / 2
    pad_bottom = bottom - 0.2 - PAD_SIZE
    paint(MET2, rf_x - PAD_SIZE / 2, pad_bottom, rf_x + PAD_SIZE / 2, source_y)
    via(VIA2, rf_x - PAD_SIZE / 2, pad_bottom, rf_x + PAD_SIZE / 2, bottom - 0.2)
    rf_nodes[unit] = (rf_x, bottom - 0.2)

    # gate frame with via1 at its foot
    frame_x = diffusion.left - 0.9
    middle = diffusion.center().y
    lower = [pad for pad in pads if pad.top < middle]
    upper = [pad for pad in pads if pad.bottom > middle]
    for row in (lower, upper):
        paint(MET1, frame_x, row[0].bottom, max(pad.right for pad in row), row[0].top)
    foot = bottom - 0.7
    paint(MET1, frame_x, foot, frame_x + 0.4, upper[0].top)
    via(VIA1, frame_x - 0.03, foot, frame_x + 0.43, foot + 0.4)
    gates[unit] = (frame_x + 0.2, foot)

    guards.append(guard)
    lowest = min(lowest, foot, pad_bottom)

# ------------------------------------------------------------------------------
# Rails and gate tracks
# ------------------------------------------------------------------------------
rail_top = lowest - 0.5
rail_bottom = rail_top - RAIL_WIDTH
rail_y = (rail_top + rail_bottom) / 2
gate_track = {unit: rail_bottom - 0.8 - rank * TRACK_PITCH for rank, unit in enumerate(sorted(UNITS))}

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
# Turned level in one strip under the gate tracks, the mid-side rows on top.
# Each starts under its own node, so that the na tracks are plain drops and
# only the bit ends need a jog.
resistor = bias.shapes[POLY][0]
trial = bias.at(1, False, resistor, (0, 0))
contacts = sorted(trial.boxes(MET1), key=lambda shape: shape.left)
node_offset = contacts[0].center().x
strip_top = min(gate_track.values()) - 1.0
rows = [("a", unit) for unit in sorted(UNITS)] + [("b", unit) for unit in sorted(UNITS)]
row_y, bit_ends = {}, {}
for rank, (side, unit) in enumerate(rows):
    start = mid_nodes[unit] if side == "a" else rf_nodes[unit][0]
    bottom = strip_top - (rank + 0.5) * RESISTOR_PITCH - resistor.width() / 2
    placed = bias.at(1, False, resistor, (start - node_offset, bottom)).insert()
    node_end, bit_end = sorted(placed.boxes(MET1), key=lambda shape: shape.left)
    row_y[(side, unit)] = node_end.center().y
    bit_ends[(side, unit)] = bit_end
    via(VIA1, start - 0.25, node_end.center().y - 0.2, start + 0.25, node_end.center().y + 0.2)
strip_bottom = strip_top - len(rows) * RESISTOR_PITCH

# na drops from the drain straps, nb picked off its tab on the way down
for unit, x in mid_nodes.items():
    paint(MET2, x - 0.5, row_y[("a", unit)] - 0.2, x + 0.5, switch_top + 1.2)
for unit, (x, _) in rf_nodes.items():
    y = row_y[("b", unit)]
    via(VIA2, x - 0.5, y - 0.4, x + 0.5, y + 0.4)

# ------------------------------------------------------------------------------
# The rf_in array
# ------------------------------------------------------------------------------
# Mirrored rows: row 0 turns its bottom contact up, towards the switches.
rf_capm  = mim_rf.shapes[CAPM][0]
rf_plate = rf_capm.width() + 2 * surround
rf_pitch = rf_plate + PLATE_GAP
contact  = mim_rf.shapes[MET3][0].width() - rf_plate
rf_top   = strip_bottom - STRIP_GAP
fixed_metal3 = max(fixed.boxes(MET3), key=lambda shape: shape.area())
drop_left = fixed_metal3.right - FIXED_TAB


def rf_shift():
    """Offset of the rf_in array nearest the mid array that lands every tab inside a
    row 0 cell of its own unit and keeps the array clear of the fixed plate's drop."""
    margin = TAB_WIDTH / 2 + 0.5
    spans = []
    for unit, (x, _) in rf_nodes.items():
        spans.append([(x - column * rf_pitch - surround - rf_capm.width() + margin,
                       x - column * rf_pitch - surround - margin)
                      for column, row in UNITS[unit] if row == 0])
    right_edge = (columns - 1) * rf_pitch + surround + rf_capm.width()
    spans.append([(-float("inf"), drop_left - 2 * PLATE_GAP - right_edge)])
    offsets = []
    for choice in itertools.product(*spans):
        low, high = max(span[0] for span in choice), min(span[1] for span in choice)
        if high > low:
            offsets.append(high)
    if not offsets:
        raise ValueError("no offset of the rf_in array lands every tab on its own unit")
    return math.floor(max(offsets) / GRID) * GRID


shift = rf_shift()
rf_cells = {}
for unit, positions in UNITS.items():
    for column, row in positions:
        rotation = 1 if row == 0 else 3
        corner = (shift + column * rf_pitch + surround,
                  rf_top - contact - (row + 1) * rf_plate - row * PLATE_GAP + surround)
        rf_cells[(column, row)] = (unit, mim_rf.at(rotation, False, rf_capm, corner).insert())

join_top_plates(rf_cells)
join_bottom_plates(rf_cells)

# rf_in-side tabs, each down onto a row 0 cell of its own unit
for unit, (x, y) in rf_nodes.items():
    landing = [placed.boxes(CAPM)[0] for (column, row), (owner, placed) in rf_cells.items()
               if owner == unit and row == 0]
    assert any(capm.left + TAB_WIDTH / 2 < x < capm.right - TAB_WIDTH / 2 for capm in landing), \
        f"unit {unit}: rf_in-side tab misses its cells"
    paint(MET3, x - TAB_WIDTH / 2, rf_top - 0.5, x + TAB_WIDTH / 2, y)

# fixed plate bottom down the right side, onto the top plates through via3
end_cell = top_plate(rf_cells[(columns - 1, 0)][1])
pad_y = end_cell.center().y
assert drop_left > end_cell.right + 2 * PLATE_GAP, "fixed plate drop is over the rf_in array"
paint(MET3, drop_left, pad_y - FIXED_TAB / 2, fixed_metal3.right, fixed_metal3.bottom + 0.5)
via(VIA3, drop_left, pad_y - FIXED_TAB / 2, fixed_metal3.right, pad_y + FIXED_TAB / 2)
paint(MET4, end_cell.right - 0.5, pad_y - MID_BRIDGE / 2, drop_left + 0.5, pad_y + MID_BRIDGE / 2)
label(MET3, "rf_in", drop_left + FIXED_TAB / 2, pad_y)

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
# The nfet is turned over so that its gate pad faces the pfet's. Sources then
# run straight to the rails and the drains leave through metal2.
rail_high = None
for unit in sorted(UNITS):
    upper_end, lower_end = bit_ends[("a", unit)], bit_ends[("b", unit)]
    bit_x = upper_end.center().x
    origin_x = bit_x + 0.7
    n = nfet.at(0, True, nfet.outline, (origin_x + nfet.outline.left, rail_top + 0.5)).insert()
    p_bottom = n.outline().top + INVERTER_GAP
    p = pfet.at(0, False, pfet.outline, (origin_x + pfet.outline.left, p_bottom)).insert()
    n_strips, n_pads, n_guard = n.mos()
    p_strips, p_pads, p_guard = p.mos()
    rail_high = p.outline().top + 0.5

    # both level ends joined on their own port, the bit on the gate link
    for end in (upper_end, lower_end):
        x, y = end.center().x, end.center().y
        via(VIA1, x - 0.25, y - 0.2, x + 0.25, y + 0.2)
    low_y, up_y = lower_end.center().y, upper_end.center().y
    paint(MET2, lower_end.center().x - 0.25, low_y - 0.2, bit_x + 0.2, low_y + 0.2)
    paint(MET2, bit_x - 0.2, low_y - 0.2, bit_x + 0.2, up_y + 0.2)
    label(MET2, f"m{unit}", bit_x, up_y)
    paint(MET1, n_pads[0].left, n_pads[0].bottom, n_pads[0].right, p_pads[0].top)
    stub = (n.outline().top + p.outline().bottom) / 2
    paint(MET1, bit_x - 0.2, stub - 0.2, n_pads[0].right, stub + 0.2)
    via(VIA1, bit_x - 0.23, stub - 0.2, bit_x + 0.23, stub + 0.2)
    paint(MET2, bit_x - 0.2, stub - 0.2, bit_x + 0.2, stub + 0.2)
    label(MET2, f"b{unit}", bit_x, stub)

    # sources and guards to the rails
    paint(MET1, n_strips[0].left, rail_bottom, n_strips[0].right, n_strips[0].top)
    paint(MET1, n_guard.left, rail_bottom, n_guard.right, n_guard.top)
    paint(MET1, p_strips[0].left, p_strips[0].bottom, p_strips[0].right, rail_high + RAIL_WIDTH)
    paint(MET1, p_guard.left, p_guard.bottom, p_guard.right, rail_high + RAIL_WIDTH)

    # drains to the gate track
    drain_x = n_strips[1].center().x
    strip_via(n_strips[1], n_strips[1].center().y)
    strip_via(p_strips[1], p_strips[1].bottom + 0.25)
    paint(MET2, drain_x - 0.13, gate_track[unit] - 0.2, drain_x + 0.13, p_strips[1].bottom + 0.41)
    via(VIA1, drain_x - 0.23, gate_track[unit] - 0.2, drain_x + 0.23, gate_track[unit] + 0.2)
    paint(MET1, gates[unit][0] - 0.23, gate_track[unit] - 0.2, drain_x, gate_track[unit] + 0.2)

left_guard = min(guard.left for guard in guards)
right_end = max(end.right for end in bit_ends.values()) + 3.0
bit_left = min(bit_ends[("a", unit)].center().x for unit in UNITS)
paint(MET1, left_guard, rail_bottom, right_end, rail_top)
paint(MET1, bit_left, rail_high, right_end, rail_high + RAIL_WIDTH)
label(MET1, "vss", right_end - 0.5, rail_y)
label(MET1, "vgh", right_end - 0.5, rail_high + RAIL_WIDTH / 2)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
top.flatten(True)
for cell in list(layout.each_cell()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell(cell.cell_index())
os.makedirs(os.path.dirname(arguments.output), exist_ok=True)
layout.write(arguments.output)
