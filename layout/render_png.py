import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cell = sys.argv[1] if len(sys.argv) > 1 else "sar_comparator"
gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", cell.removeprefix("sar_") + "_layout.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, width, int(width * 0.75))
