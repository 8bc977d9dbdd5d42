# Renders the drawn core to a small PNG for the documents.
# klayout -zz -r layout/plot.py -rd gds=build/gds/caurb_core.gds -rd out=doc/layout.png
# It shows diffusion, poly and Metal1 to Metal5 with the kit's layer colours, and
# nothing that the GDS does not hold.
import os

import pya

GDS = globals().get("gds", "build/gds/caurb_core.gds")
OUT = globals().get("out", "doc/layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (24, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(OUT, 900, 880)
