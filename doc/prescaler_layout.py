#!/usr/bin/env python3
# ------------------------------------------------------------------
# prescaler_layout.py: picture of the drawn prescaler
# ------------------------------------------------------------------
"""Usage: prescaler_layout.py LAYOUT.gds PICTURE.png (KLayout's Python module)."""

import os
import sys

import klayout.lay as lay

# nwell, diffusion and tap, poly, poly resistor, li, m1 to m4, MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 900)
