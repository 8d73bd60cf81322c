import os

import klayout.db as db

import shapes
from shapes import Frame, begin, hwire, label, mos, rect, save, tap, via1, vwire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sar_plate_drivers.gds")
KIT_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")

top = begin("sar_plate_drivers")

# VERTICAL PLAN
SITE = 0.46
ROW_TOP = 2.72              # kit row, vss rail at 0 and vref rail at the top
BOTTOM = -0.24              # lower edge of the vss rail, where the inputs enter
DIFF_TOP = 5.8              # top of every pull-up diffusion, gates down towards the row
RAIL_LOW = DIFF_TOP + 0.2   # met1 vref rail over the source buses and the well tap
TAP_Y = DIFF_TOP + 0.9
WELL_TOP = TAP_Y + 0.43
WIRE = 0.2                  # met2 width of the input and output wires

# COLUMNS
# Group, inverter, column width in sites, pull-up finger width and count, pull-up offset in the column,
# input pin x and output pin x and y in the inverter. The fingers add up to the schematic's widths.
COLUMNS = [
    (8, "inv_4", 17, 2.0, 8, 0.26, 0.69, 2.0, 1.19),
    (7, "inv_2", 10, 2.0, 4, 0.2, 0.23, 0.69, 1.87),
    (6, "inv_1", 6, 2.0, 2, 0.1, 0.48, 0.905, 1.87),
    (5, "inv_1", 4, 2.0, 1, 0.1, 0.48, 0.905, 1.87),
    (4, "inv_1", 4, 1.0, 1, 0.1, 0.48, 0.905, 1.87),
    (3, "inv_1", 4, 1.0, 1, 0.1, 0.48, 0.905, 1.87),
    (2, "inv_1", 4, 1.0, 1, 0.1, 0.48, 0.905, 1.87),
    (1, "inv_1", 4, 1.0, 1, 0.1, 0.48, 0.905, 1.87),
    (0, "inv_1", 4, 1.0, 1, 0.1, 0.48, 0.905, 1.87),
]
INPUT_Y = 1.19              # input pin height in every inverter
TAPS_AFTER = (7,)           # a well tap cell after these groups, besides both ends

# KIT CELLS
kit = db.Layout()
kit.read(KIT_GDS)


def kit_cell(name):
    name = "sky130_fd_sc_hd__" + name
    cell = shapes.layout.cell(name)
    if cell is None:
        cell = shapes.layout.create_cell(name)
        cell.copy_tree(kit.cell(name))
    return cell


def place(name, x):
    cell = kit_cell(name)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0.0)))
    return x + cell.dbbox_per_layer(shapes.layout.layer(81, 4)).width()  # standard-cell area


def fill(x, sites):
    for size in (8, 4, 2, 1):
        while sites >= size:
            x = place("fill_%d" % size, x)
            sites -= size
    return x


def pad(x, y):
    """Contact from an inverter's li pin up to met2."""
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    via1(x, y)


# ROW AND PULL-UPS
straps = [SITE / 2]
x = place("tapvpwrvgnd_1", 0.0)
for group, inverter, sites, width, fingers, offset, input_x, output_x, output_y in COLUMNS:
    column = x
    x = place(inverter, x)
    x = fill(x, sites - round((x - column) / SITE))

    columns = ["vref" if k % 2 == 0 else "b" for k in range(fingers + 1)]
    pull_up = mos(Frame(column + offset, DIFF_TOP, False, True), "p", width, 0.35, ["d"] * fingers, columns, "vref",
                  {"b": width / 2})

    # input from the lower edge to the inverter and on to the pull-up gates
    d_x = column + input_x
    pad(d_x, INPUT_Y)
    gate_y = pull_up["gate_y"]
    vwire("met2", d_x, BOTTOM, gate_y, WIRE)
    via1(d_x, gate_y)
    hwire("met1", d_x, pull_up["fingers"][0], gate_y, 0.31)
    label("met2", "d%d" % group, d_x, BOTTOM + 0.1)

    # output from the inverter past the drains to the upper edge
    b_x = column + output_x
    pad(b_x, output_y)
    # the drain track is as wide as its via pads, since a narrower one left 10 nm notches beside them
    drains = [strip for strip, net in zip(pull_up["x"], columns) if net == "b"]
    hwire("met2", min(b_x, drains[0]), max(b_x, drains[-1]), DIFF_TOP - width / 2, 0.32)
    vwire("met2", b_x, output_y, WELL_TOP, WIRE)
    label("met2", "b%d" % group, b_x, WELL_TOP - 0.1)

    if group in TAPS_AFTER or group == COLUMNS[-1][0]:
        straps.append(x + SITE / 2)
        x = place("tapvpwrvgnd_1", x)
right = x

# VREF RAIL AND WELL
# The rail over the pull-ups joins the row's vref rail through met1 straps over the tap cells, because the
# n-well between them is no conductor.
tap("n", 0.2, TAP_Y - 0.25, right - 0.2, TAP_Y + 0.25)
rect("met1", 0.0, RAIL_LOW, right, TAP_Y + 0.145)
for strap_x in straps:
    vwire("met1", strap_x, ROW_TOP, RAIL_LOW + 0.1, 0.3)
rect("nwell", -0.19, 1.305, right + 0.19, WELL_TOP)
label("met1", "vref", right / 2, TAP_Y)
label("met1", "vss", right / 2, 0.0)

# one implant and one lvt mask over every pull-up, which stand closer than either layer's spacing
first = COLUMNS[0][5] + SITE
rect("psdm", first - 0.125, DIFF_TOP - 2.125, right - SITE - 0.2, DIFF_TOP + 0.125)
rect("lvtn", first - 0.18, DIFF_TOP - 2.18, right - SITE - 0.2, DIFF_TOP + 0.18)

save(GDS)
