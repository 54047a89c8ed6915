# run as: klayout -zz -r layout/picture.py -rd gds=build/layout/preamp.gds -rd png=doc/preamp_layout.png
import pya

# layer (number, datatype) and fill colour, drawn bottom up
LAYERS = [
    ((64, 20), 0x9a9a9a),  # nwell
    ((65, 20), 0x2e8b57),  # diffusion
    ((66, 20), 0xd02020),  # poly
    ((67, 20), 0x8040c0),  # local interconnect
    ((68, 20), 0x2060e0),  # metal1
    ((69, 20), 0xe08020),  # metal2
    ((70, 20), 0x20b0b0),  # metal3
    ((71, 20), 0xc0a000),  # metal4
    ((89, 44), 0xe060a0),  # mim cap
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
layout = view.active_cellview().layout()
for (number, datatype), colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
