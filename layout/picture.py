# =============================================================================
# picture.py          PNG of a drawn block, KLayout in batch
# =============================================================================
# klayout -b -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", 900))
if not gds or not png:
    sys.exit("picture.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"picture.py: no layout {gds}")

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# keep the block's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width())) if box.width() > 0 else width
view.save_image(png, width, height)
print(f"picture.py: {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
