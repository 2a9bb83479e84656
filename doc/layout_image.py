# ==============================================================================
# layout_image.py : PNG of the comparator layout for the documents
# ==============================================================================
# Run by KLayout: klayout -zz -r doc/layout_image.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Implants, markers and labels only clutter a picture of this size.
hidden = {(93, 44), (94, 20), (125, 44), (81, 4), (235, 4)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in hidden or properties.source_datatype == 5:
        properties.visible = False
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(0.5)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
