import sys

import klayout.db as db

# LAYERS
TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
CAPM = (89, 44)

# GEOMETRY
UNIT = 16.0
PLATE = 0.2  # metal3 beyond capm
GAP_X = 4.6  # room for two bottom-plate wires
GAP_Y = 2.0
PITCH_X = UNIT + GAP_X
PITCH_Y = UNIT + GAP_Y
COLUMNS = 6
ROWS = 4
WIDTH = (COLUMNS - 1) * PITCH_X + UNIT
HEIGHT = (ROWS - 1) * PITCH_Y + UNIT
RING = 2.5  # capm edge to guard ring centre
WIRE_END = RING + 1.0
BOTTOM_WIRE = 0.5
BOTTOM_CLEAR = 1.4  # Magic wants 1.34 from unrelated metal3 to capm
TOP_WIRE = 1.0

# Upper active row, left to right: xcsap, xcfap, xcsbp, xcfbp. The lower row
# is the same row turned through 180 degrees about the array centre, so that
# each set's Cs pair and Cf pair are centred there.
SETS = [("ta_p", "sa_p", "fa_p"), ("tb_p", "sb_p", "fb_p")]  # top plate, Cs, Cf
TURNED = {"ta_p": "ta_n", "tb_p": "tb_n", "sa_p": "sa_n", "fa_p": "fa_n",
          "sb_p": "sb_n", "fb_p": "fb_n"}

layout = db.Layout()
layout.dbu = 0.001
layers = {}


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(*spec)
    return layers[spec]


def box(cell, spec, left, bottom, right, top):
    cell.shapes(layer(spec)).insert(db.DBox(left, bottom, right, top))


def vias(cell, spec, size, pitch, left, bottom, right, top):
    """Centred array of square cuts inside the given box."""
    columns = int((right - left - size) / pitch + 1e-6) + 1
    rows = int((top - bottom - size) / pitch + 1e-6) + 1
    x0 = (left + right - (columns - 1) * pitch - size) / 2
    y0 = (bottom + top - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(x0 + i * pitch, 3)
            y = round(y0 + j * pitch, 3)
            box(cell, spec, x, y, x + size, y + size)


def pin(cell, spec, text, shape, toward=0):
    """Pin box with its text at the box centre; toward is the side the text runs to."""
    box(cell, spec, shape.left, shape.bottom, shape.right, shape.top)
    text = db.DText(text, db.DTrans(shape.center() - db.DPoint()))
    text.halign = {-1: db.HAlign.HAlignRight, 0: db.HAlign.HAlignCenter, 1: db.HAlign.HAlignLeft}[toward]
    cell.shapes(layer(spec)).insert(text)


# UNIT
unit = layout.create_cell("cap_array_unit")
box(unit, CAPM, 0, 0, UNIT, UNIT)
box(unit, MET3, -PLATE, -PLATE, UNIT + PLATE, UNIT + PLATE)

# The top plate is reached through a cross of metal4 rather than a full
# sheet. Magic counts metal4 over metal3 as coupling even where the capm
# screens it, about 22 fF a unit for a full sheet, and a full sheet also
# couples the top plates of neighbouring units.
centre = UNIT / 2
box(unit, MET4, 0, centre - 0.6, UNIT, centre + 0.6)
box(unit, MET4, centre - 0.6, 0, centre + 0.6, UNIT)
along = [round(0.5 + 0.4 * k, 3) for k in range(38)]
across = [centre - 0.3, centre + 0.1]
cuts = {(a, b) for a in along for b in across} | {(b, a) for a in along for b in across}
for x, y in sorted(cuts):
    box(unit, VIA3, x, y, x + 0.2, y + 0.2)

# DUMMY TIE
# Drawn for a dummy below the ring's upper side, with the capm corner at the
# origin. It joins top plate and bottom plate through via3 beside the capm, so
# that LVS drops the dummy as shorted, and takes both down to the guard ring.
tie = layout.create_cell("cap_array_tie")
middle = UNIT / 2
box(tie, MET3, middle - 1.0, UNIT, middle + 1.0, UNIT + RING + 0.5)
box(tie, MET4, middle - 1.0, UNIT - 0.5, middle + 1.0, UNIT + 1.3)
vias(tie, VIA3, 0.2, 0.4, middle - 0.8, UNIT + 0.4, middle + 0.8, UNIT + 1.2)
box(tie, MET2, middle - 1.0, UNIT + RING - 0.5, middle + 1.0, UNIT + RING + 0.5)
vias(tie, VIA2, 0.2, 0.4, middle - 0.9, UNIT + RING - 0.4, middle + 0.9, UNIT + RING + 0.4)
vias(tie, VIA1, 0.15, 0.32, middle - 0.9, UNIT + RING - 0.4, middle + 0.9, UNIT + RING + 0.4)

top = layout.create_cell("cap_array")


def place(cell, row, column, rotation=0):
    """Instance of cell with its unit frame on grid position (row, column)."""
    x = column * PITCH_X
    y = row * PITCH_Y
    shift = {0: (0, 0), 1: (UNIT, 0), 2: (UNIT, UNIT), 3: (0, UNIT)}[rotation]
    trans = db.DCplxTrans(1, 90 * rotation, False, x + shift[0], y + shift[1])
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# ARRAY
for row in range(ROWS):
    for column in range(COLUMNS):
        place(unit, row, column)

for row in range(ROWS):
    for column in range(COLUMNS):
        if 1 <= row <= 2 and 1 <= column <= 4:
            continue
        if row == ROWS - 1:
            place(tie, row, column, 0)
        elif row == 0:
            place(tie, row, column, 2)
        elif column == 0:
            place(tie, row, column, 1)
        else:
            place(tie, row, column, 3)

# GUARD RING
outline = db.DBox(-RING, -RING, WIDTH + RING, HEIGHT + RING)


def ring(spec, width):
    outer = db.Region(outline.enlarged(width / 2, width / 2).to_itype(layout.dbu))
    inner = db.Region(outline.enlarged(-width / 2, -width / 2).to_itype(layout.dbu))
    top.shapes(layer(spec)).insert(outer - inner)


ring(TAP, 0.6)
ring(PSDM, 0.85)
ring(LI, 0.6)
ring(MET1, 1.0)
for spec, in_row in ((LICON, 0.0), (MCON, 0.25)):
    for y in (outline.bottom, outline.top):
        x = outline.left + 0.5 + in_row
        while x < outline.right - 0.5:
            box(top, spec, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            x += 0.5
    for x in (outline.left, outline.right):
        y = outline.bottom + 0.5 + in_row
        while y < outline.top - 0.5:
            box(top, spec, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            y += 0.5
pin(top, MET1_PIN, "vss", db.DBox(-RING - 0.5, 10.0, -RING + 0.5, 12.0), 1)

# UPPER ROW WIRING
# Each wire that reaches the edge carries a pin, with its text running towards
# its own unit, so that the two bottom-plate pins in the middle gap stay apart.
wires = []  # (spec, net, box, text side or None)
row_middle = 2 * PITCH_Y + UNIT / 2
end = HEIGHT + WIRE_END
for index, (top_net, cs_net, cf_net) in enumerate(SETS):
    left_unit = (1 + 2 * index) * PITCH_X
    right_unit = left_unit + PITCH_X

    # top plates, one strap in the gap between Cs and Cf
    gap_centre = left_unit + UNIT + GAP_X / 2
    wires.append((MET4, top_net, db.DBox(left_unit + UNIT - 0.5, row_middle - TOP_WIRE / 2,
                                         right_unit + 0.5, row_middle + TOP_WIRE / 2), None))
    wires.append((MET4, top_net, db.DBox(gap_centre - TOP_WIRE / 2, row_middle - TOP_WIRE / 2,
                                         gap_centre + TOP_WIRE / 2, end), 0))

    # bottom plates, mirrored about the strap
    for net, edge, side in ((cs_net, left_unit, -1), (cf_net, right_unit + UNIT, 1)):
        near = edge + side * BOTTOM_CLEAR
        far = near + side * BOTTOM_WIRE
        wires.append((MET3, net, db.DBox(near, row_middle - BOTTOM_WIRE / 2, far, end), -side))
        wires.append((MET3, net, db.DBox(edge - side * 0.1, row_middle - BOTTOM_WIRE / 2,
                                         far, row_middle + BOTTOM_WIRE / 2), None))

# LOWER ROW WIRING
turn = db.DTrans(2, False, WIDTH, HEIGHT)
pins = {MET3: MET3_PIN, MET4: MET4_PIN}
for spec, net, shape, toward in wires:
    top.shapes(layer(spec)).insert(shape)
    top.shapes(layer(spec)).insert(turn * shape)
    if toward is not None:
        outer = db.DBox(shape.left, end - 2.0, shape.right, end)
        pin(top, pins[spec], net, outer, toward)
        pin(top, pins[spec], TURNED[net], turn * outer, -toward)

layout.write(sys.argv[1])
