import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
MARGIN_UM = 0.18

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py GDS CELL")
path, name = sys.argv[1:]
layout = db.Layout()
layout.read(path)
if not layout.has_cell(name):
    sys.exit(f"{path} holds no cell {name}")
top = layout.cell(name)
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
if bodies.is_empty():
    sys.exit(f"{path} holds no rppd body")
margin = int(round(MARGIN_UM / layout.dbu))
block = db.Region()
for body in bodies.merged().each():
    extent = body.bbox()
    for head in poly.interacting(db.Region(body)).each():
        extent += head.bbox()
    block.insert(extent.enlarged(margin, margin))
top.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
layout.write(path)
print(f"EXTBlock over {block.count()} resistor(s)")
