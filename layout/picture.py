"""Renders build/gds/plf_core.gds to doc/plf_core_layout.png with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

# PATHS
gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/plf_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plf_core_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# IMAGE
# Width in pixels, height from the layout's aspect ratio. Eight colours keep the file small.
box = view.active_cellview().cell.dbbox()
width = 900
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, True)
print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")
