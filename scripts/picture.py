# klayout -zz -r scripts/picture.py -rd gds=build/layout/queltra_array.gds -rd png=doc/queltra_array.png
import os

import pya

WIDTH = 900
HEIGHT = 670

# Activ, GatPoly, NWell, Metal1 and Metal2: enough to see the mirrored cells,
# the tie rows and the bitline columns without the wordline metal on top
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
