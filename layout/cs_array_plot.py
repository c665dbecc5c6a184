# ---------------------------------------------------------------------------
# cs_array_plot.py  picture of the drawn current-source array
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

GDS = os.path.join("build", "layout", "cs_array.gds")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
OUTPUT = os.path.join("doc", "plots", "cs_array_layout.png")

for path in (GDS, LAYERS):
    if not os.path.exists(path):
        sys.exit(f"cs_array_plot.py: {path} is missing (make layout)")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(OUTPUT, 720, 600)
print(f"cs_array_plot.py: wrote {OUTPUT}")
