#!/usr/bin/env python3
# Draws doc/layout.png from the built GDS: doc/layout_plot.py GDS PNG
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# FILL AND TEXT
# Comment, boundary and marker layers would cover the devices, so only drawn layers are shown.
hidden = {(63, 0), (189, 0), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

cell = view.cellview(0).cell
area = cell.dbbox().enlarged(2.0, 2.0)
height = 1000
width = int(height * area.width() / area.height())
view.save_image_with_options(png, width, height, 0, 1, 0, area, False)
