# Writes doc/lo_array_layout.png from build/layout/lo_array.gds (or LO_ARRAY_GDS)
import os

import pya

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
GDS = os.environ.get("LO_ARRAY_GDS", os.path.join(ROOT, "build", "layout", "lo_array.gds"))
PNG = os.path.join(ROOT, "doc", "lo_array_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 860)
