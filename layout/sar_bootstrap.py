import os

from shapes import Frame, begin, hwire, label, layer_index, layout, mos, rect, save, stub, tap, via1, via2, vwire

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sar_bootstrap.gds")

for name, number in {"via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}.items():
    layer_index[name] = layout.layer(*number)

begin("sar_bootstrap")

# VERTICAL PLAN
# PMOS at the bottom with their gates up, NMOS above them with their gates down, and the
# channel between them. The MIM capacitors lie over the devices on met3 and met4.
WELL_TAP_Y = 0.0            # n-tap rails of the vdd well and of the boosted well on top
PMOS_TOP = 1.9
PMOS_PAD = PMOS_TOP + 0.485
# The gate track runs between two bottom tracks. In track they move together, and at the hold edge
# the coupling helps the gate follow the falling bottom plate, where a static neighbour held it back.
# sample_n has vdd and bottom beside it. Next to in it pushed the held value up through the 1 kOhm
# source as it rose, and next to control it was pushed past vdd. in keeps 1.2 um from its neighbours.
TRACK = {"vdd": 3.0, "sample_n": 3.6, "bottom": 4.2, "gate": 4.8, "sample_slow": 4.8, "bottom_shield": 5.4,
         "control": 6.0, "in": 7.2, "out": 8.4, "bottom_feed": 8.4}
NMOS_BOTTOM = 9.5
NMOS_PAD = NMOS_BOTTOM - 0.485
VSS_Y = 11.4                # substrate tap and vss rail
LOGIC = dict(lvt=False, sd=0.8)


def nmos(x0, w, lengths, gates, columns, bus=None):
    return mos(Frame(x0, NMOS_BOTTOM + w, False, True), "n", w, lengths, gates, columns, bus, **LOGIC)


def pmos(x0, w, lengths, gates, columns, bus=None):
    return mos(Frame(x0, PMOS_TOP - w), "p", w, lengths, gates, columns, bus, **LOGIC)


def down(x, net, w, pad=False):
    """An NMOS pin to its channel track."""
    if pad:
        stub(x, NMOS_PAD, TRACK[net])
    else:
        stub(x, NMOS_BOTTOM, TRACK[net], w / 2 + 0.1)


def up(x, net, w):
    """A PMOS pin to its channel track."""
    stub(x, PMOS_TOP, TRACK[net], w / 2 + 0.1)


def across(x, net):
    """A met1 line from an NMOS gate or strip to the PMOS one below, with its via on the net's track."""
    vwire("met1", x, PMOS_PAD - 0.16, NMOS_PAD + 0.16)
    via1(x, TRACK[net])


def across_strips(x, net):
    vwire("met1", x, PMOS_TOP - 0.3, NMOS_BOTTOM + 0.3)
    via1(x, TRACK[net])


def to_rail(device, rail_y):
    bus = device["bus"]
    rect("met1", bus.left, min(bus.bottom, rail_y), bus.right, max(bus.top, rail_y))


# SAMPLE LOGIC
# The local inverter and xkick over xrelease, under the sample filter's capacitor.
inverter_n = nmos(2.6, 0.42, 0.15, ["sample_slow"], ["vss", "sample_n"], "vss")
inverter_p = pmos(2.6, 0.84, 0.15, ["sample_slow"], ["vdd", "sample_n"], "vdd")
kick = nmos(4.85, 0.5, 0.15, ["sample_slow"], ["bottom", "control"])
release = pmos(4.85, 0.5, 0.15, ["sample_slow"], ["vdd", "control"], "vdd")
across(inverter_n["fingers"][0], "sample_slow")
across_strips(inverter_n["x"][1], "sample_n")
across(kick["fingers"][0], "sample_slow")
across_strips(kick["x"][1], "control")
down(kick["x"][0], "bottom", 0.5)
up(inverter_p["x"][0], "vdd", 0.84)
for device in (inverter_p, release):
    to_rail(device, WELL_TAP_Y)
to_rail(inverter_n, VSS_Y)

# BOTTOM-PLATE RESET AND FEED
bottom_reset = nmos(21.0, 1.0, 0.15, ["sample_n"], ["bottom", "vss"], "vss")
bottom_in = nmos(23.1, 0.5, 0.15, ["gate"], ["in", "bottom_feed"])
down(bottom_reset["x"][0], "bottom", 1.0)
down(bottom_reset["fingers"][0], "sample_n", 1.0, pad=True)
to_rail(bottom_reset, VSS_Y)
down(bottom_in["x"][0], "in", 0.5)
down(bottom_in["x"][1], "bottom_feed", 0.5)
down(bottom_in["fingers"][0], "gate", 0.5, pad=True)

# BOOST PATH
# xdischarge over xgate_on and xfollow over xcharge share their gate lines. Both PMOS sit in
# one n-well on top, under the boost capacitor's top-plate side.
discharge = nmos(26.6, 0.5, 0.15, ["control"], ["bottom", "gate"])
gate_on = pmos(26.6, 0.5, 0.15, ["control"], ["top", "gate"], "top")
follow = nmos(28.975, 0.42, 2.0, ["gate"], ["control", "bottom"])
charge = pmos(29.9, 0.42, 0.15, ["gate"], ["vdd", "top"], "top")
across(discharge["fingers"][0], "control")
across_strips(discharge["x"][1], "gate")
down(discharge["x"][0], "bottom", 0.5)
via1(discharge["x"][0], TRACK["bottom_shield"])
vwire("met1", follow["fingers"][0], PMOS_PAD - 0.16, NMOS_PAD + 0.16)
via1(follow["fingers"][0], TRACK["gate"])
down(follow["x"][0], "control", 0.42)
down(follow["x"][1], "bottom", 0.42)
via1(follow["x"][1], TRACK["bottom_shield"])
up(charge["x"][0], "vdd", 0.42)
for device in (gate_on, charge):
    to_rail(device, WELL_TAP_Y)

# SAMPLING DEVICE
# xsample and xcompensation share their out strip next to the right edge.
switch = nmos(33.4, 1.0, 0.15, ["gate", "sample_n"], ["in", "out", "out"])
down(switch["x"][0], "in", 1.0)
down(switch["x"][1], "out", 1.0)
down(switch["x"][2], "out", 1.0)
down(switch["fingers"][0], "gate", 1.0, pad=True)
down(switch["fingers"][1], "sample_n", 1.0, pad=True)

# IMPLANTS OF THE ROWS
rect("nsdm", 2.475, NMOS_BOTTOM - 0.125, 36.225, NMOS_BOTTOM + 1.125)
rect("psdm", 2.475, PMOS_TOP - 0.965, 6.725, PMOS_TOP + 0.125)
rect("psdm", 26.475, PMOS_TOP - 0.625, 31.775, PMOS_TOP + 0.125)

# RAILS AND WELLS
tap("p", 2.4, VSS_Y - 0.25, 36.2, VSS_Y + 0.25)
tap("n", 2.6, WELL_TAP_Y - 0.25, 6.6, WELL_TAP_Y + 0.25)
tap("n", 26.6, WELL_TAP_Y - 0.25, 31.65, WELL_TAP_Y + 0.25)
rect("nwell", 2.2, WELL_TAP_Y - 0.6, 7.0, PMOS_TOP + 0.4)
rect("nwell", 26.2, WELL_TAP_Y - 0.6, 32.05, PMOS_TOP + 0.4)

# RESISTORS
# res_high_po strips 0.35 um wide, each with a 2.08 um contact head at both ends.
WIDTH = 0.35
HEAD = 2.08


def strip(start, body, across, vertical=False):
    """One strip from start along x (or y), centred on across. Returns the two head centres."""
    def box(layer, a1, b1, a2, b2):
        if vertical:
            rect(layer, b1, a1, b2, a2)
        else:
            rect(layer, a1, b1, a2, b2)

    end = start + body + 2 * HEAD
    box("poly", start, across - WIDTH / 2, end, across + WIDTH / 2)
    box("poly_res", start + HEAD, across - WIDTH / 2, end - HEAD, across + WIDTH / 2)
    for side, inner in ((-1, start + HEAD), (1, end - HEAD)):
        outer = inner + side * 2.0
        box("licon", inner, across - 0.095, outer, across + 0.095)
        box("li", inner - side * 0.08, across - WIDTH / 2, inner + side * HEAD, across + WIDTH / 2)
        for k in range(6):
            a = inner + side * (0.01 + k * 0.36)
            box("mcon", a, across - 0.085, a + side * 0.17, across + 0.085)
        box("met1", inner - side * 0.055, across - 0.125, inner + side * (HEAD - 0.03), across + 0.125)
    return start + HEAD / 2, end - HEAD / 2


def implants(a1, b1, a2, b2, vertical=False):
    """Implants and the resistor marker around strips whose poly spans a1 to a2 and b1 to b2."""
    for layer, margin, side_margin in (("npc", 0.095, 0.095), ("psdm", 0.11, 0.11), ("rpm", 0.2, 0.46)):
        box = (a1 - margin, b1 - side_margin, a2 + margin, b2 + side_margin)
        if vertical:
            rect(layer, box[1], box[0], box[3], box[2])
        else:
            rect(layer, *box)


# xbottom_resistor: four strips in series, both ends on the right
BOTTOM_BODY = 21.5
RES_RIGHT = 34.6
res_left = RES_RIGHT - BOTTOM_BODY - 2 * HEAD
res_y = [12.8 + k * 0.83 for k in range(4)]
for y in res_y:
    strip(res_left, BOTTOM_BODY, y)
implants(res_left, res_y[0] - WIDTH / 2, RES_RIGHT, res_y[-1] + WIDTH / 2)
join_left = res_left + 0.3
join_right = RES_RIGHT - 0.3
vwire("met1", join_left, res_y[0] - 0.125, res_y[1] + 0.125, 0.3)
vwire("met1", join_right, res_y[1] - 0.125, res_y[2] + 0.125, 0.3)
vwire("met1", join_left, res_y[2] - 0.125, res_y[3] + 0.125, 0.3)
FEED_X = 32.9
BOTTOM_X = 34.275
vwire("met2", FEED_X, TRACK["bottom_feed"], res_y[0])
via1(FEED_X, res_y[0])
vwire("met2", BOTTOM_X, TRACK["bottom_shield"], res_y[3])
via1(BOTTOM_X, res_y[3])

# xsample_resistor: one strip up the left edge, sample at its upper end
SAMPLE_X = 0.9
sample_slow_end, sample_end = strip(-0.5, 16.0, SAMPLE_X, vertical=True)
implants(-0.5, SAMPLE_X - WIDTH / 2, 19.66, SAMPLE_X + WIDTH / 2, vertical=True)
vwire("met1", SAMPLE_X, sample_slow_end, TRACK["sample_slow"] + 0.16)
via1(SAMPLE_X, TRACK["sample_slow"])
label("met1", "sample", SAMPLE_X, sample_end)

# CHANNEL TRACKS
hwire("met2", SAMPLE_X, 11.3, TRACK["sample_slow"])
hwire("met2", inverter_p["x"][0], charge["x"][0], TRACK["vdd"])
hwire("met2", kick["x"][1], follow["x"][0], TRACK["control"])
hwire("met2", inverter_n["x"][1], switch["fingers"][1], TRACK["sample_n"])
hwire("met2", 0.5, switch["x"][0], TRACK["in"])
hwire("met2", kick["x"][0], follow["x"][1], TRACK["bottom"])
hwire("met2", bottom_in["fingers"][0], switch["fingers"][0], TRACK["gate"])
hwire("met2", bottom_in["fingers"][0] - 0.3, switch["fingers"][0] + 0.3, TRACK["bottom_shield"])
hwire("met2", switch["x"][1], 36.6, TRACK["out"])
hwire("met2", bottom_in["x"][1], FEED_X, TRACK["bottom_feed"])

# MIM CAPACITORS
# Every top plate leaves its capacitor on met4 and drops to a met3 island, which must keep
# 1.34 um from any capacitor, so each drop sits beside its capacitor rather than under it.


def mim(x1, y1, x2, y2):
    """cap_mim_m3_1 with its top plate on met4; the met3 bottom plate is drawn by the caller."""
    rect("capm", x1, y1, x2, y2)
    rect("met4", x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    columns = int((x2 - x1 - 0.8 - 0.2) / 0.4 + 1e-6) + 1
    rows = int((y2 - y1 - 0.8 - 0.2) / 0.4 + 1e-6) + 1
    x0 = (x1 + x2) / 2 - ((columns - 1) * 0.4 + 0.2) / 2
    y0 = (y1 + y2) / 2 - ((rows - 1) * 0.4 + 0.2) / 2
    for i in range(columns):
        for j in range(rows):
            rect("via3", x0 + i * 0.4, y0 + j * 0.4, x0 + i * 0.4 + 0.2, y0 + j * 0.4 + 0.2)


def drop(x, y):
    """met4 to met3 at an island or a plate's tab."""
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("met4", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# xinput_load over the upper left, xsample_load over the sample logic, sharing one vss sheet
mim(2.6, 11.4, 24.6, 33.4)
mim(2.6, 2.4, 9.6, 9.4)
rect("met3", 2.4, 11.2, 24.8, 33.6)
rect("met3", 2.4, 2.2, 9.8, 11.2)

# xbottom_load on the right, on the same sheet through a bridge past the boost capacitor
mim(26.2, 14.0, 36.2, 24.0)
rect("met3", 24.8, 13.8, 36.4, 24.2)

# xboost under it, over the boosted well, with its own bottom plate on net bottom
mim(26.2, 2.4, 36.2, 12.4)
rect("met3", 26.0, 2.2, 36.4, 12.6)
rect("met3", 25.1, 2.2, 26.0, 10.0)

# in: down the left edge from the input capacitor to the start of its track
IN_X = 0.5
vwire("met4", IN_X, TRACK["in"] - 0.3, 31.0, 0.6)
rect("met4", IN_X - 0.3, 30.0, 3.0, 31.0)
drop(IN_X, TRACK["in"])
via2(IN_X, TRACK["in"])
label("met2", "in", IN_X, TRACK["in"])

# sample_slow: from the filter capacitor to the end of its track
rect("met4", 9.3, TRACK["sample_slow"] - 0.3, 11.6, TRACK["sample_slow"] + 0.3)
drop(11.3, TRACK["sample_slow"])
via2(11.3, TRACK["sample_slow"])
label("met2", "sample_slow", 8.0, TRACK["sample_slow"])

# top: from the boost capacitor's top plate straight down to the boosted well's tap
TOP_X = 29.1
vwire("met4", TOP_X, WELL_TAP_Y - 0.3, 2.7, 0.6)
drop(TOP_X, WELL_TAP_Y)
via2(TOP_X, WELL_TAP_Y)
via1(TOP_X, WELL_TAP_Y)
label("met1", "top", 27.5, WELL_TAP_Y)

# bottom: the boost capacitor's plate tab to its track, and xbottom_load's top plate onto the tab
via2(25.55, TRACK["bottom"])
vwire("met4", 25.5, 8.7, 15.0, 0.6)
rect("met4", 25.2, 14.4, 26.5, 15.0)
drop(25.5, 9.0)

# vss: the sheet down to the substrate rail, between two of its capacitors and clear of both by the via2 rule
for x in (7.6, 8.3):
    via2(x, 10.4)
    via1(x, 10.4)
    vwire("met1", x, 10.4, VSS_Y)

# PORT AND NET LABELS
label("met1", "vss", 20.0, VSS_Y)
label("met1", "vdd", 4.6, WELL_TAP_Y)
label("met2", "out", 36.3, TRACK["out"])
label("met2", "gate", 25.0, TRACK["gate"])
label("met2", "control", 20.0, TRACK["control"])
label("met2", "sample_n", 20.0, TRACK["sample_n"])
label("met2", "bottom", 20.0, TRACK["bottom"])
label("met2", "bottom_feed", 25.5, TRACK["bottom_feed"])

save(GDS)
