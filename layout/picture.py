# =============================================================================
# picture.py          PNG of a drawn block, KLayout in batch
# =============================================================================
# klayout -b -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS] [-rd top=1]
# The PNG is the bare view. PNG.json beside it holds the block's size and the
# colours of the layers drawn, for the scale and legend that kedri.picture adds.

import json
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
if not os.path.isfile(layers):
    sys.exit(f"picture.py: no layer properties {layers}")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
# top=1 draws the top cell's own wiring over the frames of its instances
top_only = globals().get("top", "0") == "1"
if top_only:
    view.max_hier_levels = 1
    view.set_config("cell-frame-color", "#404040")
else:
    view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# keep the block's aspect ratio
cellview = view.active_cellview()
box = cellview.cell.dbbox()
height = max(200, int(width * box.height() / box.width())) if box.width() > 0 else width
view.save_image(png, width, height)

# layers with shapes in the block, in the order of the layer list
drawn = []
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    index = props.layer_index()
    if top_only:
        present = index >= 0 and not cellview.cell.shapes(index).is_empty()
    else:
        present = index >= 0 and not cellview.cell.bbox_per_layer(index).empty()
    if props.visible and present:
        name = props.name or props.source
        colour = "#%06x" % (props.fill_color & 0xFFFFFF)
        if name not in [layer["name"] for layer in drawn]:
            drawn.append({"name": name, "colour": colour})
    iterator.next()

with open(png + ".json", "w") as meta:
    json.dump({"width_um": box.width(), "height_um": box.height(), "pixels": [width, height],
               "layers": drawn}, meta, indent=1)
print(f"picture.py: {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
