import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_layout.png"
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# drawing layers only, so that implants and markers do not hide the devices
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (94, 20), (93, 44)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) not in shown:
        layer.visible = False

view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 400, 1200, 0, 0, 0, db.DBox(), True)
