# =============================================================================
# render.py   layout picture from a GDS, for KLayout in batch mode
# =============================================================================

import pya

# gds and png come from klayout's -rd options
WIDTH = 1200

# sky130 drawing layers, lowest first, with fill colours
LAYERS = [
    ((64, 20), 0x9cc3e6, "nwell"),
    ((65, 20), 0x6aa84f, "diff"),
    ((66, 20), 0xe06666, "poly"),
    ((66, 13), 0xb45f06, "poly resistor"),
    ((67, 20), 0x8e7cc3, "li1"),
    ((68, 20), 0x3d85c6, "met1"),
    ((69, 20), 0xe69138, "met2"),
    ((70, 20), 0x45818e, "met3"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.clear_layers()

for (layer, datatype), colour, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 1
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(WIDTH * box.height() / box.width()) + 1
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(png, WIDTH, height)
