import math
import os

from shapes import begin, label, rect, save

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sar_cdac.gds")

begin("sar_cdac")

# GRID
# Four units of one group share a met3 plate (a quad), so they may sit at the 0.84 um capm spacing.
# Plates of different nets need 1.34 um from unrelated met3 to capm, hence the wider gap between quads.
UNIT = 2.0
INNER = 0.84
OUTER = 1.5
QUAD = 2 * UNIT + INNER
PITCH = QUAD + OUTER
COLUMNS = 12
ROWS = 11
ENCLOSURE = 0.14
SLOTS = {"bl": (0.0, 0.0), "br": (UNIT + INNER, 0.0), "tl": (0.0, UNIT + INNER), "tr": (UNIT + INNER, UNIT + INNER)}
GAP_Y = UNIT + INNER / 2  # centre of a quad's inner gaps, where its vias land

NETS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "vref"]
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.4
TRACK_START = 0.62
BUS_WIDTH = 0.26
BUS_PITCH = 0.4
BUS_TOP = -1.8  # under the ring, whose plate shields the buses from the top plate
STRAP = 0.5
# The terminating unit and b1 sit in the left half of their quads in column 6, so their tracks must
# run under that half to reach them.
TRACK_ORDER = {6: ["vref", "b1", "b8", "b7", "b6", "b5", "b4", "b3", "b2", "b0"]}


# GROUP PLACEMENT
# Quads come in pairs that are point-symmetric about the array's centre. b0 and the terminating
# unit take the two quads at the centre and b1 and b2 the next ones, each unit in the slot nearest
# the centre. The remaining pairs are dealt out by radius in a ruler sequence, so every group
# spreads evenly from the centre to the edge. Within a radius they are taken anticlockwise from
# straight below the centre, the start that gave the most even extracted wiring of the groups.
def mirror(quad):
    column, row = quad
    return COLUMNS - 1 - column, ROWS - 1 - row


centre_column, centre_row = (COLUMNS - 1) / 2, (ROWS - 1) / 2
quads = {
    (5, 5): ("b0", ["br"]), (6, 5): ("vref", ["tl"]),
    (5, 4): ("b1", ["tr"]), (6, 6): ("b1", ["bl"]),
    (6, 4): ("b2", ["tl", "tr"]), (5, 6): ("b2", ["bl", "br"]),
}
half = [(column, row) for row in range(ROWS) for column in range(COLUMNS)
        if (row < centre_row or (row == centre_row and column < centre_column)) and (column, row) not in quads]
half.sort(key=lambda quad: (math.hypot(quad[0] - centre_column, quad[1] - centre_row),
                            (math.atan2(quad[1] - centre_row, quad[0] - centre_column) + math.pi / 2)
                            % (2 * math.pi)))
for index, quad in enumerate(half, start=1):
    trailing = (index & -index).bit_length() - 1
    net = "b%d" % (8 - trailing)
    quads[quad] = (net, list(SLOTS))
    quads[mirror(quad)] = (net, list(SLOTS))


def origin(column, row):
    return column * PITCH, row * PITCH


# BOTTOM-PLATE TRACKS AND BUSES
# Each quad drops a via2 from its plate onto its own net's met2 track under the quad column. The
# tracks run down under the plates to one met1 bus a net below the array, so the plates shield
# them from the top plate above.
def track_x(column, net):
    order = TRACK_ORDER.get(column, NETS)
    return column * PITCH + TRACK_START + order.index(net) * TRACK_PITCH


def bus_y(net):
    return BUS_TOP - NETS.index(net) * BUS_PITCH


# UNIT CAPACITOR
def top_contacts(x, y):
    for i in range(4):
        for j in range(4):
            vx, vy = x + 0.3 + 0.4 * i, y + 0.3 + 0.4 * j
            rect("via3", vx, vy, vx + 0.2, vy + 0.2)
    rect("met4", x, y, x + UNIT, y + UNIT)


def unit(x, y):
    rect("capm", x, y, x + UNIT, y + UNIT)
    top_contacts(x, y)


def plate_via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# QUADS
# A partly used quad keeps its plate under its own units only, with a tab for its via, and its free
# slots stay empty. A dummy there would have to share the group's plate, and its coupling to the
# neighbouring top plate would then count as part of the group.
top_units = []
for (column, row), (net, actives) in sorted(quads.items()):
    x0, y0 = origin(column, row)
    xs = [x0 + SLOTS[slot][0] for slot in actives]
    ys = [y0 + SLOTS[slot][1] for slot in actives]
    rect("met3", min(xs) - ENCLOSURE, min(ys) - ENCLOSURE, max(xs) + UNIT + ENCLOSURE, max(ys) + UNIT + ENCLOSURE)
    if len(actives) < len(SLOTS):
        x = track_x(column, net)
        low, high = min(min(xs), x - 0.2), max(max(xs) + UNIT, x + 0.2)
        if min(ys) > y0:
            rect("met3", low, y0 + GAP_Y - 0.25, high, y0 + UNIT + INNER)
        else:
            rect("met3", low, y0 + UNIT, high, y0 + GAP_Y + 0.25)
    for slot in actives:
        unit(x0 + SLOTS[slot][0], y0 + SLOTS[slot][1])
        top_units.append((x0 + SLOTS[slot][0], y0 + SLOTS[slot][1]))

# The top plate leaves through the gap between the two middle quad columns.
top_pin_x = (COLUMNS // 2 - 1) * PITCH + QUAD + OUTER / 2

# DUMMY RING
# One unit pitch outside the quads on every side, on a met3 ring tied to vref. Each dummy's top is
# shorted to the ring through a via3 in the ring's own gaps.
unit_columns = [column * PITCH + dx for column in range(COLUMNS) for dx in (0.0, UNIT + INNER)]
unit_rows = [row * PITCH + dy for row in range(ROWS) for dy in (0.0, UNIT + INNER)]
left, right = -OUTER - UNIT, COLUMNS * PITCH
bottom, top = -OUTER - UNIT, ROWS * PITCH
ring_columns = [left] + unit_columns + [right]
ring_rows = [bottom] + unit_rows + [top]
ring = [(x, bottom) for x in ring_columns] + [(x, top) for x in ring_columns]
ring += [(left, y) for y in unit_rows] + [(right, y) for y in unit_rows]
for x, y in ring:
    unit(x, y)
for y in (bottom, top):
    rect("met3", left - ENCLOSURE, y - ENCLOSURE, right + UNIT + ENCLOSURE, y + UNIT + ENCLOSURE)
    for a, b in zip(ring_columns, ring_columns[1:]):
        if y == top and a < top_pin_x < b:
            continue
        rect("met4", a + UNIT - 0.01, y + UNIT / 2 - 0.25, b + 0.01, y + UNIT / 2 + 0.25)
        plate_via3((a + UNIT + b) / 2, y + UNIT / 2)
for x in (left, right):
    rect("met3", x - ENCLOSURE, bottom - ENCLOSURE, x + UNIT + ENCLOSURE, top + UNIT + ENCLOSURE)
    for a, b in zip(ring_rows, ring_rows[1:]):
        rect("met4", x + UNIT / 2 - 0.25, a + UNIT - 0.01, x + UNIT / 2 + 0.25, b + 0.01)
        plate_via3(x + UNIT / 2, (a + UNIT + b) / 2)

# TOP PLATE
# Straps along every unit row join neighbouring top plates, and spines in every gap between quad
# columns, the two beside the ring included, join the rows. Every unit then has the same met4
# beside it, and no bottom-plate track runs under a gap between quad columns.
top_set = set(top_units)
gaps = [left + UNIT] + unit_columns + [right]
for y in unit_rows:
    for a, b in zip(gaps, gaps[1:]):
        a_edge = a if a == left + UNIT else a + UNIT
        low, high = (a, y) in top_set, (b, y) in top_set
        if b - a_edge > INNER + 0.01:
            middle = (a_edge + b) / 2
            if low:
                rect("met4", a_edge - 0.01, y + UNIT / 2 - STRAP / 2, middle, y + UNIT / 2 + STRAP / 2)
            if high:
                rect("met4", middle, y + UNIT / 2 - STRAP / 2, b + 0.01, y + UNIT / 2 + STRAP / 2)
        elif low and high:
            rect("met4", a_edge - 0.01, y + UNIT / 2 - STRAP / 2, b + 0.01, y + UNIT / 2 + STRAP / 2)
spine_high = (ROWS - 1) * PITCH + QUAD
for x in [column * PITCH + QUAD + OUTER / 2 for column in range(COLUMNS - 1)]:
    high = top + UNIT + 0.8 if abs(x - top_pin_x) < 0.01 else spine_high
    rect("met4", x - STRAP / 2, 0.0, x + STRAP / 2, high)
rect("met4", top_pin_x - 0.5, top + UNIT + 0.3, top_pin_x + 0.5, top + UNIT + 0.8)
label("met4", "top", top_pin_x, top + UNIT + 0.55)


highest = {}
for (column, row), (net, _) in quads.items():
    y = origin(column, row)[1] + GAP_Y
    rect("via2", track_x(column, net) - 0.1, y - 0.1, track_x(column, net) + 0.1, y + 0.1)
    rect("met2", track_x(column, net) - 0.14, y - 0.185, track_x(column, net) + 0.14, y + 0.185)
    highest[column, net] = max(highest.get((column, net), y), y)
for (column, net), y in highest.items():
    x = track_x(column, net)
    rect("met2", x - TRACK_WIDTH / 2, bus_y(net) - 0.16, x + TRACK_WIDTH / 2, y)
    rect("via1", x - 0.075, bus_y(net) - 0.075, x + 0.075, bus_y(net) + 0.075)
    rect("met2", x - 0.13, bus_y(net) - 0.16, x + 0.13, bus_y(net) + 0.16)

bus_left, bus_right = left - ENCLOSURE, right + UNIT + ENCLOSURE
for net in NETS:
    rect("met1", bus_left, bus_y(net) - BUS_WIDTH / 2, bus_right, bus_y(net) + BUS_WIDTH / 2)
    label("met1", net, bus_left + 0.5, bus_y(net))

# The ring joins the vref bus in its gap beside the lower left corner, clear of every track.
ring_x, ring_y = left + UNIT + OUTER / 2, bottom + UNIT / 2
rect("via2", ring_x - 0.1, ring_y - 0.1, ring_x + 0.1, ring_y + 0.1)
rect("met2", ring_x - 0.14, bus_y("vref") - 0.16, ring_x + 0.14, ring_y + 0.185)
rect("via1", ring_x - 0.075, bus_y("vref") - 0.075, ring_x + 0.075, bus_y("vref") + 0.075)

save(GDS)
