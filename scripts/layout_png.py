"""Draws a picture of a drawn block from its GDS, for example doc/ondra_amp_layout.png from build/layout/ondra_amp.gds.

Run with the Python that has the klayout module: $PYTHON_EXE scripts/layout_png.py GDS PNG
The kit's layer colours (sky130A.lyp) are used; only the layers that show the floorplan and the
wiring are drawn, with the port and net labels.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
GDS, PNG = sys.argv[1], sys.argv[2]
if not os.path.isfile(GDS):
    sys.exit(f"layout_png.py: no GDS at {GDS}")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# layer/datatype pairs drawn: wells, diffusion and taps, poly, local interconnect, metal1 to metal4,
# the MIM cap layer, and the text layers of local interconnect and metal1 to metal4
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5)}
# 18 pixels a micrometre, between 600 and 1400 pixels wide
PIXELS_PER_UM = 18

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for layer in view.each_layer():
    shown = (layer.source_layer, layer.source_datatype) in SHOWN
    layer.visible = shown
    if shown and (layer.source_layer, layer.source_datatype) in {(70, 20), (71, 20), (89, 44)}:
        layer.dither_pattern = 1  # the wide plates as outlines with a light fill, so the rows below show
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.2")
view.set_config("grid-visible", "false")
view.max_hier()
cell = view.cellview(0)
box = cell.layout().top_cell().dbbox().enlarged(2.0, 2.0)
width = min(1400, max(600, round(PIXELS_PER_UM * box.width())))
height = round(width * box.height() / box.width())
view.save_image_with_options(PNG, width, height, 1, 1, 0, box, False)
print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
