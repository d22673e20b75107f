import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "TM2": (134, 0)}


def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def tie_and_nplus(cell, layout, nplus_left):
    box(cell, layout, ACTIV, 0, 0, 1, 1)
    box(cell, layout, PSD, -0.2, -0.2, 1.2, 1.2)
    box(cell, layout, ACTIV, nplus_left, 0, nplus_left + 2, 1)


# CASES
# Each case draws shapes in the order given, so a case and its reverse differ
# only in the order of the shapes in the file.
def clean(cell, layout):
    tie_and_nplus(cell, layout, 15)
    box(cell, layout, ACTIV, 5, 15, 6, 16)
    box(cell, layout, NWELL, 0, 40, 40, 60)
    box(cell, layout, ACTIV, 10, 45, 12, 46)
    box(cell, layout, LAYERS["M1"], 0, 100, 0.5, 105)
    box(cell, layout, LAYERS["M1"], 0.75, 100, 0.95, 105)
    box(cell, layout, LAYERS["M1"], 2, 100, 2.2, 105)
    box(cell, layout, LAYERS["M1"], 2.4, 100, 2.6, 105)
    box(cell, layout, LAYERS["M1"], 4, 100, 4.5, 100.8)
    box(cell, layout, LAYERS["M1"], 4.7, 100, 4.9, 100.8)
    box(cell, layout, LAYERS["M1"], 6, 100, 6.3, 105)
    box(cell, layout, LAYERS["M1"], 6.5, 100, 6.7, 105)
    box(cell, layout, LAYERS["M2"], 0, 110, 0.5, 115)
    box(cell, layout, LAYERS["M2"], 0.8, 110, 1.0, 115)
    box(cell, layout, LAYERS["M2"], 2, 110, 2.5, 110.5)
    box(cell, layout, LAYERS["M2"], 2.2, 110, 2.4, 118)
    box(cell, layout, LAYERS["TM2"], 0, 200, 6, 260)
    box(cell, layout, LAYERS["TM2"], 11.5, 200, 14, 260)
    box(cell, layout, LAYERS["TM2"], 20, 200, 26, 240)
    box(cell, layout, LAYERS["TM2"], 30.5, 200, 33, 240)


def lu_far(cell, layout):
    tie_and_nplus(cell, layout, 25)


def lu_partial(cell, layout):
    tie_and_nplus(cell, layout, 15)
    box(cell, layout, ACTIV, 17, 0, 25, 1)


def lu_two(cell, layout, reverse):
    shapes = [(30, 2), (10, 1)]
    box(cell, layout, ACTIV, 0, 0, 1, 1)
    box(cell, layout, PSD, -0.2, -0.2, 1.2, 1.2)
    for left, length in (reversed(shapes) if reverse else shapes):
        box(cell, layout, ACTIV, left, 0, left + length, 1)


def pair(layer, first, second):
    def draw(cell, layout):
        box(cell, layout, LAYERS[layer], *first)
        box(cell, layout, LAYERS[layer], *second)
    return draw


def m1_notch(cell, layout):
    box(cell, layout, LAYERS["M1"], 0, 0, 0.5, 5)
    box(cell, layout, LAYERS["M1"], 0, 5, 0.9, 5.2)
    box(cell, layout, LAYERS["M1"], 0.7, 0, 0.9, 5.2)


def m1_two(cell, layout, reverse):
    pairs = [(0, 0.20), (10, 0.15)]
    for left, space in (reversed(pairs) if reverse else pairs):
        box(cell, layout, LAYERS["M1"], left, 0, left + 0.5, 5)
        box(cell, layout, LAYERS["M1"], left + 0.5 + space, 0, left + 0.7 + space, 5)


CASES = {
    "clean": clean,
    "lu_far": lu_far,
    "lu_partial": lu_partial,
    "lu_two": lambda cell, layout: lu_two(cell, layout, False),
    "lu_two_reversed": lambda cell, layout: lu_two(cell, layout, True),
    "m1_close": pair("M1", (0, 0, 0.5, 5), (0.7, 0, 0.9, 5)),
    "m1_notch": m1_notch,
    "m1_both_wide": pair("M1", (0, 0, 0.5, 5), (0.7, 0, 1.2, 5)),
    "m1_two": lambda cell, layout: m1_two(cell, layout, False),
    "m1_two_reversed": lambda cell, layout: m1_two(cell, layout, True),
    "m3_close": pair("M3", (0, 0, 0.5, 5), (0.72, 0, 0.92, 5)),
    "m2_huge": pair("M2", (0, 0, 12, 12), (12.5, 0, 13, 12)),
    "tm2_close": pair("TM2", (0, 0, 6, 60), (10.5, 0, 13, 60)),
}


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("top")
        draw(cell, layout)
        layout.write(str(Path(folder) / f"{name}.gds"))
    (Path(folder) / "garbled.gds").write_text("not a stream file\n")


if __name__ == "__main__":
    main(sys.argv[1])
