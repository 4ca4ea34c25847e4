# ------------------------------------------------------------------------------
# png.py  --  small PNG of a layout from its GDS
# ------------------------------------------------------------------------------
# klayout -zz -r layout/png.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL_layout.png

import os

import pya

# Layer colours from the kit
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

# Top metals, implants and the thick-oxide marker would cover the devices
hidden = {(126, 0), (134, 0), (44, 0), (14, 0), (7, 0)}

width_px = int(globals().get("width", "900"))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

box = view.cellview(0).cell.dbbox()
height_px = max(1, int(width_px * box.height() / box.width()))
view.zoom_box(box)
view.save_image(png, width_px, height_px)
