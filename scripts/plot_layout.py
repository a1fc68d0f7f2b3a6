# ------------------------------------------------------------------
# plot_layout.py  PNG of a drawn cell from its GDS
# ------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: plot_layout.py CELL.gds OUT.png WIDTH_PIXELS")
gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])

# layer colours from the kit's KLayout setup
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

layout = view.cellview(0).layout()
box = view.cellview(0).cell.dbbox()
if box.empty():
    sys.exit(f"plot_layout: {gds} is empty")
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"plot_layout: {png}, {box.width():.2f} x {box.height():.2f} um")
