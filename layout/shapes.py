import os

import klayout.db as db

GRID = 0.005
SD = 0.5  # source and drain strip between fingers

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "hvtp": (78, 44), "rpm": (86, 20), "poly_res": (66, 13),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

layout = db.Layout()
layout.dbu = 0.001
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
top = None


def begin(name):
    global top
    top = layout.create_cell(name)
    return top


def save(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer_index[layer]).insert(box)
    return box


def label(layer, text, x, y):
    top.shapes(layer_index[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))


# WIRES AND VIAS
def hwire(layer, x1, x2, y, width=None):
    width = width or {"met1": 0.29, "met2": 0.3, "met3": 0.4}[layer]
    return rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=None):
    width = width or {"met1": 0.29, "met2": 0.3, "met3": 0.4}[layer]
    return rect(layer, x - width / 2, y1, x + width / 2, y2)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(x, y):
    via1(x, y)
    via2(x, y)


# DEVICES
class Frame:
    """Places local device coordinates, with optional mirrors about the local axes."""

    def __init__(self, x0, y0, mirror_x=False, mirror_y=False):
        self.x0, self.y0, self.mx, self.my = x0, y0, mirror_x, mirror_y

    def x(self, x):
        return self.x0 - x if self.mx else self.x0 + x

    def y(self, y):
        return self.y0 - y if self.my else self.y0 + y

    def rect(self, layer, x1, y1, x2, y2):
        return rect(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))


def contact_run(length, size, pitch, margin):
    """Count and start of a row of cuts centred in a length."""
    count = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    span = count * size + (count - 1) * (pitch - size)
    return count, snap((length - span) / 2)


def mos(frame, kind, w, lengths, gates, columns, bus, tracks=None, lvt=True, gate_bar=True, diode=False, sd=SD):
    """Draws one diffusion with its fingers and returns the pins in placed coordinates.

    Gates lie on the local top side, the bus net's strips join a met1 bus on the local bottom side,
    and every other net's strips reach a met2 track across the diffusion at the local height given.
    """
    tracks = tracks or {}
    if not isinstance(lengths, (list, tuple)):
        lengths = [lengths] * len(gates)
    lefts, centres = [], [sd / 2]
    x = sd
    for length in lengths:
        lefts.append(x)
        x += length + sd
        centres.append(x - sd / 2)
    width = x
    f = frame

    # DIFFUSION AND IMPLANTS
    f.rect("diff", 0, 0, width, w)
    f.rect("psdm" if kind == "p" else "nsdm", -0.125, -0.125, width + 0.125, w + 0.125)
    if lvt:
        f.rect("lvtn", -0.18, -0.18, width + 0.18, w + 0.18)

    # FINGERS AND GATE CONTACTS
    pads = []
    groups = []
    for i, (left, length, net) in enumerate(zip(lefts, lengths, gates)):
        f.rect("poly", left, -0.13, left + length, w + 0.3)
        if groups and groups[-1][0] == net:
            groups[-1][1].append(i)
        else:
            groups.append((net, [i]))
    cut_low, cut_high = w + 0.4, w + 0.57
    for net, fingers in groups:
        first, last = fingers[0], fingers[-1]
        xs = [lefts[i] + lengths[i] / 2 for i in fingers]
        f.rect("poly", min(lefts[first], xs[0] - 0.14), w + 0.3, max(lefts[last] + lengths[last], xs[-1] + 0.14), w + 0.67)
        f.rect("npc", xs[0] - 0.185, w + 0.3, xs[-1] + 0.185, w + 0.67)
        f.rect("li", xs[0] - 0.165, cut_low - 0.04, xs[-1] + 0.165, cut_high + 0.04)
        for xc in xs:
            f.rect("licon", xc - 0.085, cut_low, xc + 0.085, cut_high)
            f.rect("mcon", xc - 0.085, cut_low, xc + 0.085, cut_high)
            box = f.rect("met1", xc - 0.145, w + 0.33, xc + 0.145, w + 0.64)
            pads.append((net, box))
        if gate_bar:
            pads.append((net, f.rect("met1", xs[0] - 0.145, w + 0.33, xs[-1] + 0.145, w + 0.64)))

    # SOURCE AND DRAIN STRIPS
    count, start = contact_run(w, 0.17, 0.34, 0.08)
    li_low, li_high = start - 0.08, start + (count - 1) * 0.34 + 0.25
    mcount, mstart = contact_run(li_high - li_low, 0.17, 0.36, 0.0)
    m1_low = li_low + mstart - 0.06
    m1_high = li_low + mstart + (mcount - 1) * 0.36 + 0.23
    middle = w / 2
    m1_low, m1_high = min(m1_low, middle - 0.2), max(m1_high, middle + 0.2)
    strips = []
    for xc, net in zip(centres, columns):
        for k in range(count):
            y = start + k * 0.34
            f.rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
        f.rect("li", xc - 0.085, li_low, xc + 0.085, li_high)
        for k in range(mcount):
            y = li_low + mstart + k * 0.36
            f.rect("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
        low, high = m1_low, m1_high
        if net == bus:
            low = -0.6
        if diode and net == gates[0]:
            high = w + 0.64
        strips.append((net, f.rect("met1", xc - 0.145, low, xc + 0.145, high)))
        if net in tracks:
            via1(f.x(xc), f.y(tracks[net]))
    bus_box = f.rect("met1", 0, -0.6, width, -0.2) if bus in columns else None
    if diode:
        f.rect("met1", centres[0] - 0.145, w + 0.33, centres[-1] + 0.145, w + 0.64)

    # TRACKS
    track_boxes = {}
    for net, y in tracks.items():
        xs = [c for c, n in zip(centres, columns) if n == net]
        track_boxes[net] = f.rect("met2", xs[0] - 0.16, y - 0.15, xs[-1] + 0.16, y + 0.15)

    return {
        "pads": pads, "strips": strips, "bus": bus_box, "tracks": track_boxes, "width": width,
        "x": [f.x(c) for c in centres], "fingers": [f.x(left + length / 2) for left, length in zip(lefts, lengths)],
        "gate_y": f.y(w + 0.485),
        "box": db.DBox(f.x(0), f.y(0), f.x(width), f.y(w)),
    }


def diff_contact(x, y):
    """One licon and mcon on a diffusion, with the li between them."""
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def poly_contact(x, y):
    """One licon on poly up to a met1 pad; the poly itself is the caller's."""
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("li", x - 0.165, y - 0.125, x + 0.165, y + 0.125)
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return rect("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

def tap(kind, x1, y1, x2, y2):
    """Substrate or well tap with contacts along its longer side, joined on li and met1."""
    rect("tap", x1, y1, x2, y2)
    rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count, start = contact_run(length, 0.17, 0.34, 0.12)
    mcount, mstart = contact_run(length, 0.17, 0.36, 0.12)
    if horizontal:
        yc = (y1 + y2) / 2
        for k in range(count):
            x = x1 + start + k * 0.34
            rect("licon", x, yc - 0.085, x + 0.17, yc + 0.085)
        for k in range(mcount):
            x = x1 + mstart + k * 0.36
            rect("mcon", x, yc - 0.085, x + 0.17, yc + 0.085)
        rect("li", x1 + start - 0.08, yc - 0.085, x1 + start + (count - 1) * 0.34 + 0.25, yc + 0.085)
        return rect("met1", x1 + mstart - 0.06, yc - 0.145, x1 + mstart + (mcount - 1) * 0.36 + 0.23, yc + 0.145)
    xc = (x1 + x2) / 2
    for k in range(count):
        y = y1 + start + k * 0.34
        rect("licon", xc - 0.085, y, xc + 0.085, y + 0.17)
    for k in range(mcount):
        y = y1 + mstart + k * 0.36
        rect("mcon", xc - 0.085, y, xc + 0.085, y + 0.17)
    rect("li", xc - 0.085, y1 + start - 0.08, xc + 0.085, y1 + start + (count - 1) * 0.34 + 0.25)
    return rect("met1", xc - 0.145, y1 + mstart - 0.06, xc + 0.145, y1 + mstart + (mcount - 1) * 0.36 + 0.23)


def stub(x, y_from, y_to, reach=0.16):
    """A met1 riser from a pin to a met2 track, with its via.

    A contact strip starts inside its diffusion, so a riser from one reaches 0.5 um past the edge.
    """
    if y_to > y_from:
        vwire("met1", x, y_from - reach, y_to + 0.16)
    else:
        vwire("met1", x, y_to - 0.16, y_from + reach)
    via1(x, y_to)
