import os

from shapes import begin, label, layer_index, layout, rect, save, snap, stack, tap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "sar_vref_decap.gds")

for name, number in {
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "cap2m": (97, 44), "met4_label": (71, 5),
}.items():
    layer_index[name] = layout.layer(*number)

begin("sar_vref_decap")

# PLAN
UNIT = 28.0                 # capm and cap2m, stacked on the same square
PITCH = 29.0
COLUMNS = 3
ROWS = 3
ARRAY = (COLUMNS - 1) * PITCH + UNIT
LEFT = 1.0                  # array to the pin edge
RING = 2.0                  # vss met4 strip joining met5 to met3
CLEAR = 1.5                 # cap2m to the vss strip, over Magic's 1.34 um to unrelated met4
WIDTH = LEFT + ARRAY + CLEAR + RING
HEIGHT = 2 * (RING + CLEAR) + ARRAY
X0, Y0 = LEFT, RING + CLEAR

# CUT ARRAYS
def cuts(layer, x1, y1, x2, y2, size, pitch):
    """Fills a box with a centred array of square cuts."""
    nx = int((x2 - x1 - size) / pitch + 1e-6) + 1
    ny = int((y2 - y1 - size) / pitch + 1e-6) + 1
    sx = snap(x1 + ((x2 - x1) - (nx - 1) * pitch - size) / 2)
    sy = snap(y1 + ((y2 - y1) - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * pitch, sy + j * pitch
            rect(layer, x, y, x + size, y + size)


# PLATES
# met3 and met5 on vss hold vref's met4 between them, so vref sees no other net.
rect("met3", 0, 0, WIDTH, HEIGHT)
rect("met5", 0, 0, WIDTH, HEIGHT)
rect("met4", 0, Y0 - 0.5, X0 + ARRAY + 0.5, Y0 + ARRAY + 0.5)

# STACKED UNITS
# Cuts stay 0.2 um inside capm and 0.3 um inside cap2m, over the 0.14 and 0.2 um of the rules,
# because Magic grows each cut by 0.06 and 0.19 um before it checks the surround.
for i in range(COLUMNS):
    for j in range(ROWS):
        x, y = X0 + i * PITCH, Y0 + j * PITCH
        rect("capm", x, y, x + UNIT, y + UNIT)
        rect("cap2m", x, y, x + UNIT, y + UNIT)
        cuts("via3", x + 0.2, y + 0.2, x + UNIT - 0.2, y + UNIT - 0.2, 0.2, 0.4)
        cuts("via4", x + 0.3, y + 0.3, x + UNIT - 0.3, y + UNIT - 0.3, 0.8, 1.6)

# VSS STRIPS
# Bottom, right and top, joining met5 to met3 and leaving the left edge to vref.
# The right strip's cuts stop short of the corners, where the other two strips' cuts lie.
rect("met4", 0, 0, WIDTH, RING)
rect("met4", WIDTH - RING, 0, WIDTH, HEIGHT)
rect("met4", 0, HEIGHT - RING, WIDTH, HEIGHT)
strips = [
    (0, 0, WIDTH, RING),
    (WIDTH - RING, RING + 0.5, WIDTH, HEIGHT - RING - 0.5),
    (0, HEIGHT - RING, WIDTH, HEIGHT),
]
for x1, y1, x2, y2 in strips:
    cuts("via3", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.2, 0.4)
    cuts("via4", x1 + 0.4, y1 + 0.4, x2 - 0.4, y2 - 0.4, 0.8, 1.6)

# SUBSTRATE TAP
# Under the bottom strip, up to met3 through via stacks.
tap("p", 1.0, 0.75, WIDTH - 1.0, 1.25)
for k in range(10):
    stack(2.0 + k * 9.5, 1.0)

# PORTS
label("met4", "vref", 0.5, HEIGHT / 2)
label("met3", "vss", 0.5, HEIGHT / 2)

save(GDS)
