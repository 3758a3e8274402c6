import os
import sys

import klayout.lay as lay

# PATHS
gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/plf_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plf_core_layout.png"

# LAYERS
# GDS layer, datatype, colour and stipple (0 solid, 1 hollow, 5 sparse dots), bottom up.
LAYERS = [
    ("dnwell", 64, 18, 0xC8C8C8, 0),
    ("nwell", 64, 20, 0xE6D28C, 0),
    ("diff", 65, 20, 0x3C9A3C, 0),
    ("tap", 65, 44, 0x7FBF7F, 0),
    ("poly", 66, 20, 0xD03030, 0),
    ("li1", 67, 20, 0x8C64C8, 5),
    ("met1", 68, 20, 0x2850C8, 5),
    ("met2", 69, 20, 0xC850A0, 0),
    ("met3", 70, 20, 0x50A0C8, 5),
    ("capm", 89, 44, 0x1E7878, 5),
    ("met4", 71, 20, 0xE08C28, 5),
    ("met5", 72, 20, 0x6E3C14, 0),
]

# VIEW
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for name, layer, datatype, colour, stipple in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

# IMAGE
# Width in pixels, height from the layout's aspect ratio.
box = view.active_cellview().cell.dbbox()
width = 1000
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")
