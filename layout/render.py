import pya

# LAYERS, BOTTOM UP
COLOURS = [
    ((64, 20), 0xd0d0d0, 1),  # nwell
    ((65, 20), 0x2e9e2e, 0),  # diff
    ((65, 44), 0x7fbf3f, 0),  # tap
    ((66, 20), 0xd02020, 0),  # poly
    ((86, 20), 0xe8a0a0, 1),  # rpm
    ((68, 20), 0x2050d0, 0),  # met1
    ((69, 20), 0xb040c0, 0),  # met2
    ((70, 20), 0xe08a00, 0),  # met3
    ((89, 44), 0x8a5a2a, 0),  # capm
    ((71, 20), 0x30b0b0, 1),  # met4
]

view = pya.LayoutView()
index = view.load_layout(gds, 0)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour, hatch in COLOURS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 2 if hatch else 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 900, 1080, 0, 0, 0, pya.DBox(), False)
