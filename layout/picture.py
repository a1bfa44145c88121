#!/usr/bin/env python3
"""Pictures of the drawn cells"""

import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (51, 0), (52, 0), (99, 31), (40, 0), (128, 0), (111, 0), (8, 2), (5, 2), (1, 2), (31, 2)}


def picture(gds, png, width=900):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # hide markers and pins, which only clutter a small picture
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    # leave room above for the port text along the top edge
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    box.top += 1.5
    height = int(width * box.height() / box.width()) + 1
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"picture: {png}, {width} x {height}, {os.path.getsize(png) // 1024} kB")


def main(cells, folder, output):
    for cell in cells:
        picture(os.path.join(folder, f"{cell}.gds"), os.path.join(output, f"layout_{cell}.png"))
    return 0


sys.exit(main(globals().get("cells", "tia_pair,postamp").split(","), globals().get("folder", "build/layout"),
              globals().get("output", "doc")))
