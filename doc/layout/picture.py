import sys

import klayout.db as db
import klayout.lay as lay

# LAYER COLOURS
# GDS layer and datatype of the kit, fill colour, drawn from the bottom up
layers = [
    ((31, 0), 0xd9d9d9, "NWell"),
    ((1, 0), 0x2e8b57, "Activ"),
    ((14, 0), 0xf4a460, "pSD"),
    ((5, 0), 0xd62728, "GatPoly"),
    ((6, 0), 0x000000, "Cont"),
    ((8, 0), 0x1f77b4, "Metal1"),
    ((19, 0), 0x111111, "Via1"),
    ((10, 0), 0xb8860b, "Metal2"),
    ((29, 0), 0x111111, "Via2"),
    ((30, 0), 0x9467bd, "Metal3"),
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(source, True)
view.max_hier()

for (layer, datatype), colour, name in layers:
    node = lay.LayerProperties()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = {"NWell": 1, "pSD": 1, "GatPoly": 5}.get(name, 0)
    node.transparent = False
    view.insert_layer(view.end_layers(), node)

box = view.cellview(index).layout().top_cell().dbbox().enlarged(2, 2)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
