import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first, with their fill colours.
SHOWN = [
    ((1, 0), 0x80a080, "Activ"),
    ((5, 0), 0xd04040, "GatPoly"),
    ((31, 0), 0xc0c0ff, "NWell"),
    ((8, 0), 0x4060ff, "Metal1"),
    ((10, 0), 0xe0a000, "Metal2"),
    ((30, 0), 0x30b030, "Metal3"),
    ((50, 0), 0xb040b0, "Metal4"),
    ((67, 0), 0x40b0b0, "Metal5"),
    ((36, 0), 0x606060, "MIM"),
    ((126, 0), 0xa06030, "TopMetal1"),
]

if len(sys.argv) != 4:
    sys.exit("usage: plot.py GDS CELL PNG")
gds, cell, png = sys.argv[1:]
layout = db.Layout()
layout.read(gds)
if not layout.has_cell(cell):
    sys.exit(f"{gds} holds no cell {cell}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.active_cellview().cell_name = cell
for (number, datatype), colour, name in SHOWN:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
box = layout.cell(cell).dbbox()
width = 1400
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height}")
