#!/usr/bin/env python3
# ==============================================================================
# lna_core.py  Placement, straps and ports of the cascode core
# ==============================================================================

import klayout.db as db

import schematic

MIM     = "sky130_fd_pr__cap_mim_m3_1"
NFET    = "sky130_fd_pr__nfet_01v8"
HIGH_PO = "sky130_fd_pr__res_high_po"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
DIFF  = (65, 20)
TAP   = (65, 44)
PSDM  = (94, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)

METALS = [LI, MET1, MET2, MET3, MET4]
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# cut between METALS[i] and METALS[i + 1]: layer, size, space
CUTS = [
    (MCON, 0.17, 0.19),
    (VIA1, 0.15, 0.17),
    (VIA2, 0.20, 0.20),
    (VIA3, 0.20, 0.20),
]
INSET = 0.1

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# Row pitches leave 0.33 um between the gate pads of adjacent rows, clear of
# the 0.27 um npc spacing, so one metal1 rail covers both pad rows.
M1_ROWS     = 8
M2_ROWS     = 4
ROW_MARGIN  = 1.25
BAND_GAP    = 0.2
PATCH_WIDTH = 0.26

# The gate runs up a metal4 spine over the metal1 one, because a metal3 spine
# beside the src bus coupled 3 fF more to src. Its stitches down to metal1 sit
# in the gaps between the src straps, which cross the metal1 spine at every row.
GATE_SPINE  = (-1.4, -0.4)
GATE_BOTTOM = -1.2
GATE_STITCH = (-1.6, 0.25)
GATE_UPPER  = (-1.4, 1.5)
STRAP_SPACE = 0.3
SRC_BUS     = (-6.0, -2.0)

# buses and spines right of M1, and the gaps between them
BUS_WIDTH    = 2.0
SPINE_WIDTH  = 1.0
DRAIN1_CLEAR = 0.87
M2_CLEAR     = 0.9
CASC_CLEAR   = 0.39
TANK_CLEAR   = 0.6

RING_CLEAR    = 0.8
RING_WIDTH    = 0.6
PORT_REACH    = 0.6
EXIT_OVERHANG = 0.3

# Heights above the outer edge of the ring. The casc via stack below the MIM
# must stay 1.34 um from its capm (capm.2b_a), which sets the height of the MIM.
CASC_LINE   = (1.07, 1.67)
RCASC_AT    = (-5.5, 0.77)
CCASC_AT    = (-2.0, 3.37)

# The gate-source MIM hangs below the gate port, its capm 1.34 um clear of the
# port's via stack (capm.2b_a).
CEX_CLEAR   = 1.4

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
arguments = schematic.options("lna_core")
devices = schematic.read(arguments.schematic, "lna_core")
m1 = schematic.find(devices, "xm1", NFET)
m2 = schematic.find(devices, "xm2", NFET)
m1_finger, m1_count = m1.fingers(M1_ROWS)
m2_finger, m2_count = m2.fingers(M2_ROWS)
feed = schematic.find(devices, "xrcasc", HIGH_PO)
decoupling = schematic.find(devices, "xccasc", MIM)
gate_source = schematic.find(devices, "xcex", MIM)

# The substrate ring is drawn once around both arrays, so every transistor row
# is generated without its own guard ring.
GENERATORS = [
    ("lna_core_m1row", NFET, {"w": m1_finger, "l": m1.size("l"), "nf": m1_count,
                              "guard": 0, "full_metal": 1}),
    ("lna_core_m2row", NFET, {"w": m2_finger, "l": m2.size("l"), "nf": m2_count,
                              "guard": 0, "full_metal": 1}),
    ("lna_core_rcasc", HIGH_PO + "_0p35", {"l": schematic.high_po_length(feed), "guard": 0}),
    ("lna_core_ccasc", MIM, {"w": decoupling.size("w"), "l": decoupling.size("l")}),
    ("lna_core_cex", MIM, {"w": gate_source.size("w"), "l": gate_source.size("l")}),
]
if arguments.generators:
    schematic.print_generators(GENERATORS, arguments.devices)
    raise SystemExit

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")


def um(value):
    return int(round(value / layout.dbu))


def rect(layer, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)


def cut_array(layer, size, space, x1, y1, x2, y2):
    pitch = size + space
    columns = int((x2 - x1 + space) / pitch + 1e-6)
    rows = int((y2 - y1 + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut of layer {layer} in ({x1}, {y1}, {x2}, {y2})")
    left = (x1 + x2 - (columns * pitch - space)) / 2
    bottom = (y1 + y2 - (rows * pitch - space)) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layer, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Metal on every level from lower to upper, with a cut array between each pair."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        layer, size, space = CUTS[level]
        cut_array(layer, size, space, x1 + INSET, y1 + INSET, x2 - INSET, y2 - INSET)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))


# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
def device(name):
    layout.read(f"{arguments.devices}/{name}.gds")
    return layout.cell(name)


def place(cell, x, y, mirror=False):
    turn = db.Trans.M90 if mirror else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, um(x), um(y))))


def finger_metal(cell):
    """Source and drain strips, bottom gate pads and top gate pads of a generated row."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).merged()
    boxes = sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()),
                   key=lambda box: box.left)
    strips = [box for box in boxes if box.height() > 1.0]
    low, high = strips[0].bottom, strips[0].top
    bottom_pads = [box for box in boxes if box.top < low]
    top_pads = [box for box in boxes if box.bottom > high]
    return strips, bottom_pads, top_pads


m1_row = device("lna_core_m1row")
m2_row = device("lna_core_m2row")
rcasc = device("lna_core_rcasc")
ccasc = device("lna_core_ccasc")
cex = device("lna_core_cex")


def diffusion(cell):
    return db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).bbox().to_dtype(layout.dbu)


# ------------------------------------------------------------------------------
# Floor plan from the devices
# ------------------------------------------------------------------------------
m1_pitch = m1_finger + ROW_MARGIN
m2_pitch = m2_finger + ROW_MARGIN
m1_right = diffusion(m1_row).right
drain1_bus = (m1_right + DRAIN1_CLEAR, m1_right + DRAIN1_CLEAR + BUS_WIDTH)

# M2 is centred on M1
m1_span = (M1_ROWS - 1) * m1_pitch + m1_row.dbbox().height()
m2_span = (M2_ROWS - 1) * m2_pitch + m2_row.dbbox().height()
m2_origin = (drain1_bus[1] + M2_CLEAR, (m1_span - m2_span) / 2)
m2_right = m2_origin[0] + diffusion(m2_row).right
casc_spine = (m2_right + CASC_CLEAR, m2_right + CASC_CLEAR + SPINE_WIDTH)
tank_bus = (casc_spine[1] + TANK_CLEAR, casc_spine[1] + TANK_CLEAR + BUS_WIDTH)


# ------------------------------------------------------------------------------
# Finger arrays
# ------------------------------------------------------------------------------
# Even strips take the low band and leave to the left, odd strips take the
# high band and leave to the right. For M1 that is src and drain1, for M2
# drain1 and tank, so the drain1 bus sits between the two arrays.
def finger_rows(cell, rows, pitch, origin, left_end, right_end):
    strips, bottom_pads, top_pads = finger_metal(cell)
    low, high = strips[0].bottom, strips[0].top
    band = (high - low - BAND_GAP) / 2
    x0, y0 = origin
    for row in range(rows):
        y = y0 + row * pitch
        place(cell, x0, y)
        bands = [(low, low + band), (high - band, high)]
        for index, strip in enumerate(strips):
            bottom, top_edge = bands[index % 2]
            middle = x0 + (strip.left + strip.right) / 2
            rect(MET1, middle - PATCH_WIDTH / 2, y + bottom + 0.015,
                 middle + PATCH_WIDTH / 2, y + top_edge - 0.015)
            cut_array(VIA1, 0.15, 0.17, middle - 0.075, y + bottom + INSET,
                      middle + 0.075, y + top_edge - INSET)
        even = strips[0::2]
        odd = strips[1::2]
        rect(MET2, left_end, y + low, x0 + even[-1].right + INSET, y + low + band)
        rect(MET2, x0 + odd[0].left - INSET, y + high - band, right_end, y + high)
    return bottom_pads, top_pads, low, high


def gate_rails(bottom_pads, top_pads, rows, pitch, origin, x1, x2):
    """Metal1 rails that join the top pad row of each finger row to the bottom pad row of the next."""
    x0, y0 = origin
    pad_low = min(pad.bottom for pad in bottom_pads)
    pad_high = max(pad.top for pad in bottom_pads)
    top_low = min(pad.bottom for pad in top_pads)
    top_high = max(pad.top for pad in top_pads)
    rect(MET1, x1, y0 + pad_low - 0.45, x2, y0 + pad_high)
    for row in range(rows - 1):
        rect(MET1, x1, y0 + row * pitch + top_low, x2, y0 + (row + 1) * pitch + pad_high)
    rect(MET1, x1, y0 + (rows - 1) * pitch + top_low, x2, y0 + (rows - 1) * pitch + top_high + 0.45)
    return y0 + pad_low - 0.45, y0 + (rows - 1) * pitch + top_high + 0.45


# M1: src to the left, drain1 to the right
pads_bottom, pads_top, m1_low, m1_high = finger_rows(
    m1_row, M1_ROWS, m1_pitch, (0, 0), SRC_BUS[1] - 0.5, drain1_bus[0] + 0.5)
pads_right = max(pad.right for pad in pads_bottom + pads_top)
_, gate_high = gate_rails(pads_bottom, pads_top, M1_ROWS, m1_pitch, (0, 0),
                         GATE_SPINE[0], pads_right)

# M2: drain1 to the left, tank to the right
casc_bottom, casc_top, m2_low, m2_high = finger_rows(
    m2_row, M2_ROWS, m2_pitch, m2_origin, drain1_bus[1] - 0.5, tank_bus[0] + 0.5)
pads_left = min(pad.left for pad in casc_bottom + casc_top)
casc_low, casc_high = gate_rails(casc_bottom, casc_top, M2_ROWS, m2_pitch, m2_origin,
                                 m2_origin[0] + pads_left, casc_spine[1])
ring_inner = (SRC_BUS[0] - RING_CLEAR, GATE_BOTTOM - RING_CLEAR, tank_bus[1] + RING_CLEAR,
              max(gate_high, casc_high) + RING_CLEAR)

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------
m1_top_row = (M1_ROWS - 1) * m1_pitch
m2_top_row = m2_origin[1] + (M2_ROWS - 1) * m2_pitch
band_m1 = (m1_high - m1_low - BAND_GAP) / 2
band_m2 = (m2_high - m2_low - BAND_GAP) / 2

# src: metal2 and metal3 together, since this is the degeneration path
stack(MET2, MET3, SRC_BUS[0], m1_low, SRC_BUS[1], m1_top_row + m1_low + band_m1)

# drain1: M1 drain straps on the left, M2 source straps on the right
drain1_low = min(m1_high - band_m1, m2_origin[1] + m2_low)
drain1_high = max(m1_top_row + m1_high, m2_top_row + m2_low + band_m2)
stack(MET2, MET3, drain1_bus[0], drain1_low, drain1_bus[1], drain1_high)

# tank
stack(MET2, MET3, tank_bus[0], m2_origin[1] + m2_high - band_m2,
      tank_bus[1], m2_top_row + m2_high)

# gate and casc spines on metal1, clear of the drain1 and tank straps
rect(MET1, GATE_SPINE[0], GATE_BOTTOM, GATE_SPINE[1], gate_high)
rect(MET1, casc_spine[0], casc_low, casc_spine[1], ring_inner[3] - 1.0)

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------
x1, y1, x2, y2 = ring_inner
X1, Y1 = x1 - RING_WIDTH, y1 - RING_WIDTH
X2, Y2 = x2 + RING_WIDTH, y2 + RING_WIDTH
sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
for side in sides:
    for layer in (TAP, LI, MET1):
        rect(layer, *side)
rect(PSDM, X1 - 0.125, Y1 - 0.125, X2 + 0.125, y1 + 0.125)
rect(PSDM, X1 - 0.125, y2 - 0.125, X2 + 0.125, Y2 + 0.125)
rect(PSDM, X1 - 0.125, y1, x1 + 0.125, y2)
rect(PSDM, x2 - 0.125, y1, X2 + 0.125, y2)

# Contacts of the vertical sides stop short of the corners, so they keep their
# spacing to the contact rows of the horizontal sides.
for bottom, top_edge in ((Y1, y1), (y2, Y2)):
    cut_array(LICON, 0.17, 0.17, X1 + 0.12, bottom + 0.12, X2 - 0.12, top_edge - 0.12)
    cut_array(MCON, 0.17, 0.19, X1 + 0.12, bottom + 0.12, X2 - 0.12, top_edge - 0.12)
for left, right in ((X1, x1), (x2, X2)):
    cut_array(LICON, 0.17, 0.17, left + 0.12, y1 + 0.3, right - 0.12, y2 - 0.3)
    cut_array(MCON, 0.17, 0.19, left + 0.12, y1 + 0.3, right - 0.12, y2 - 0.3)

# Tap column between M1 and the drain1 bus. Without it the middle rows of M1
# lie more than 15 um from a tap (LU.2). Its metal1 joins the ring's top and
# bottom sides, since its local interconnect alone is 1 kohm end to end.
column_left = m1_right + 0.27
column_right = column_left + 0.41
for layer in (TAP, LI, MET1):
    rect(layer, column_left, y1, column_right, y2)
rect(PSDM, column_left - 0.125, y1, column_right + 0.125, y2)
cut_array(LICON, 0.17, 0.17, column_left + 0.12, y1 + 0.3, column_right - 0.12, y2 - 0.3)
cut_array(MCON, 0.17, 0.19, column_left + 0.12, y1 + 0.3, column_right - 0.12, y2 - 0.3)

# ------------------------------------------------------------------------------
# Port exits
# ------------------------------------------------------------------------------
middle = (m1_low + m1_top_row + m1_high) / 2

# gate: metal4 spine from the port pad up over the metal1 spine
port_bottom = Y1 - PORT_REACH
rect(MET4, GATE_UPPER[0], port_bottom, GATE_UPPER[1], gate_high)

# stitches in every gap between src straps, the lowest one the port pad
gaps = [(port_bottom, m1_low - STRAP_SPACE)]
for row in range(1, M1_ROWS + 1):
    low_edge = (row - 1) * m1_pitch + m1_low + band_m1 + STRAP_SPACE
    high_edge = row * m1_pitch + m1_low - STRAP_SPACE if row < M1_ROWS else gate_high
    gaps.append((low_edge, high_edge))
for low_edge, high_edge in gaps:
    stack(MET2, MET4, GATE_STITCH[0], low_edge, GATE_STITCH[1], high_edge)
    cut_array(*CUTS[1], GATE_SPINE[0] + INSET, max(low_edge, GATE_BOTTOM) + INSET,
              GATE_SPINE[1] - INSET, high_edge - INSET)

# gate label on metal4, where the metal5-over-metal4 route lands
label(MET4, "gate", sum(GATE_SPINE) / 2, Y1 - PORT_REACH / 2)

# src leaves on the left, at the middle of its bus
stack(MET2, MET3, X1 - PORT_REACH, middle - 2.5, SRC_BUS[0], middle + 2.5)
label(MET2, "src", X1 - PORT_REACH / 2, middle)

# The tank exit spans the straps of M2's two middle rows, which feed it
# directly, so each bus section beyond it carries one row. At 6.5 mA that
# holds metal3 under 1 mA/um in the bus and the exit. It overhangs the strap
# edges, because edges in line with the wide metal2 of bus and exit break
# met2.3a.
exit_low = m2_origin[1] + (M2_ROWS // 2 - 1) * m2_pitch + m2_high - band_m2 - EXIT_OVERHANG
exit_high = m2_origin[1] + (M2_ROWS // 2) * m2_pitch + m2_high + EXIT_OVERHANG
stack(MET2, MET3, tank_bus[1], exit_low, X2 + PORT_REACH, exit_high)
label(MET2, "tank", X2 + PORT_REACH / 2, (exit_low + exit_high) / 2)

label(MET1, "vss", (x2 + X2) / 2, (Y1 + y1) / 2)

# ------------------------------------------------------------------------------
# Cascode gate feed and decoupling
# ------------------------------------------------------------------------------
casc_line = (Y2 + CASC_LINE[0], Y2 + CASC_LINE[1])
rcasc_at = (RCASC_AT[0], Y2 + RCASC_AT[1])
ccasc_at = (CCASC_AT[0], Y2 + CCASC_AT[1])
place(rcasc, *rcasc_at)
place(ccasc, *ccasc_at)

# casc rises from its spine over the ring, then runs on metal2 to the resistor
stack(MET1, MET2, casc_spine[0], ring_inner[3] - 2.0, casc_spine[1], ring_inner[3] - 1.0)
rect(MET2, casc_spine[0], ring_inner[3] - 2.0, casc_spine[1], casc_line[1])
rect(MET2, rcasc_at[0] - 0.2, casc_line[0], casc_spine[1], casc_line[1])

# metal4 tab from a via stack onto the MIM top plate
stack(MET2, MET4, casc_spine[0], casc_line[0], casc_spine[1], casc_line[1] + 0.2)
rect(MET4, casc_spine[0], casc_line[0], casc_spine[1], ccasc_at[1] + 1.5)

# resistor heads: metal1 patches wide enough for via1
head_x1, head_x2 = rcasc_at[0] - 0.05, rcasc_at[0] + 0.40
stack(MET1, MET2, head_x1, casc_line[0], head_x2, casc_line[1])
resistor_cell_box = rcasc.dbbox()
vdd_y = rcasc_at[1] + resistor_cell_box.top - 1.2
rect(MET1, head_x1, vdd_y - 0.6, head_x2, vdd_y + 0.6)
label(MET1, "vdd", (head_x1 + head_x2) / 2, vdd_y)

# MIM bottom plate down to the ring through a metal3 tab at its right edge
capacitor_box = ccasc.dbbox()
plate_right = ccasc_at[0] + capacitor_box.right
stack(MET1, MET3, plate_right - 1.4, y2, plate_right - 0.06, Y2)
rect(MET3, plate_right - 1.4, y2, plate_right - 0.06, ccasc_at[1] + 0.5)

# The MIM returns through a metal3 sheet over the casc line and a via row
# along the ring's top side, and vss is labelled on that sheet as well, so
# the decoupling current need not run round the ring past M1's body taps.
sheet_right = casc_spine[0] - 0.5
rect(MET3, ccasc_at[0], y2, sheet_right, ccasc_at[1] + 0.5)
stack(MET1, MET3, ccasc_at[0], y2, sheet_right, Y2)
label(MET3, "vss", (ccasc_at[0] + sheet_right) / 2, (Y2 + casc_line[0]) / 2)

# ------------------------------------------------------------------------------
# Gate-source MIM
# ------------------------------------------------------------------------------
# Mirrored, so that its bottom plate contact is at the left edge, with its
# capm left edge under the src port. The metal4 spine runs on down from the
# gate port onto its top plate, and a metal3 tab joins its bottom plate to the
# foot of the src bus.
cex_capm = db.Region(cex.begin_shapes_rec(layout.layer(*CAPM))).bbox().to_dtype(layout.dbu)
cex_x = X1 - PORT_REACH + cex.dbbox().right
cex_y = port_bottom - CEX_CLEAR - cex_capm.top
place(cex, cex_x, cex_y, mirror=True)
capm_left, capm_right = cex_x - cex_capm.right, cex_x - cex_capm.left
capm_top = cex_y + cex_capm.top
if not (capm_left < SRC_BUS[0] and GATE_UPPER[1] + 0.5 < capm_right):
    raise ValueError(f"a {cex_capm.width():g} um gate-source MIM reaches from {capm_left:g} to "
                     f"{capm_right:g} um, short of the src bus or the gate spine")

rect(MET4, GATE_UPPER[0], capm_top - 1.0, GATE_UPPER[1], port_bottom)
rect(MET3, SRC_BUS[0], capm_top, SRC_BUS[1], m1_low + 0.5)

# ------------------------------------------------------------------------------
# Flat output
# ------------------------------------------------------------------------------
top.flatten(-1, True)
for cell in list(layout.top_cells()):
    if cell.cell_index() != top.cell_index():
        layout.delete_cell_rec(cell.cell_index())
layout.write(arguments.output)
