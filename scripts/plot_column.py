import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png"

# drawing layers only, bottom to top, so that implants and markers do not hide the devices
colours = [
    ((64, 20), 0xf4eec0, 1),   # nwell
    ((65, 20), 0x4caf50, 1),   # diff
    ((65, 44), 0x1b5e20, 1),   # tap
    ((66, 20), 0xd32f2f, 1),   # poly
    ((67, 20), 0x9fa8da, 5),   # li
    ((68, 20), 0x1e88e5, 5),   # metal1
    ((69, 20), 0xab47bc, 9),   # metal2
    ((70, 20), 0xff9800, 13),  # metal3
    ((66, 44), 0x000000, 1),   # licon
    ((67, 44), 0x000000, 1),   # mcon
    ((68, 44), 0x000000, 1),   # via1
    ((69, 44), 0x000000, 1),   # via2
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour, pattern in colours:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
height = 1200
width = int(height * box.width() / box.height()) + 20
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
