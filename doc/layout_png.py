import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/rect_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/rect_core_layout.png"
WIDTH = 900

# GDS layer, colour, dither pattern, name
LAYERS = [
    ((64, 20), 0x8fbc8f, 2, "nwell"),
    ((65, 20), 0x2e8b57, 0, "diff"),
    ((66, 20), 0xd2352b, 0, "poly"),
    ((67, 20), 0xb06ab3, 5, "li1"),
    ((68, 20), 0x3a6fd8, 9, "met1"),
    ((69, 20), 0xd88a1a, 10, "met2"),
    ((70, 20), 0x8b4513, 11, "met3"),
    ((71, 20), 0x20b2aa, 12, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(GDS, True)
for (layer, datatype), colour, dither, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(PNG, WIDTH, height)
