import math
import re
import sys

import klayout.db as db

# LAYERS
# GDS numbers from the kit's stream layer mapping table for SG13 (metals) and
# its KLayout layer properties (front-end layers), as layer and datatype.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
    "TM2": (134, 0),
}

# RULES
# Space in um beside a line wider than width, over a parallel run above run.
TIE_REACH = 20.0
WIDE_RULES = [
    ("M1.e", "M1", 0.3, 1.0, 0.22),
    ("M1.f", "M1", 10.0, 10.0, 0.6),
] + [
    (f"{name}.{letter}", name, width, run, space)
    for name in ("M2", "M3", "M4", "M5")
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TM2", 5.0, 50.0, 5.0),
]

# Distance to a tie is taken to a 256-sided polygon inscribed in the circle,
# so a point up to 1.5 nm inside the 20 um reach can still be flagged.
CIRCLE_SIDES = 256


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise SystemExit(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# The netlist, where given, must hold a subcircuit named as the top cell, so
# the figures are known to belong to the extracted block.
def check_netlist(path, top):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if top.name.lower() not in (name.lower() for name in names):
        raise SystemExit(f"{path} has no subcircuit {top.name}")


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ]
    return db.Polygon(points)


# LU.B
# Derivations as in the kit's rule deck: PWell is everywhere outside NWell and
# the PWell block, N+ Activ is Activ without pSD or the nSD block, and a
# substrate tie is P+ Activ in PWell. The kit's deck flags an N+ area only
# when none of it is within reach, while every part beyond 20 um is flagged
# here.
def latchup(layout, top):
    dbu = layout.dbu
    chip = db.Region(top.bbox())
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle(TIE_REACH / dbu), False))
    far = (nplus - reach.merged()).merged()
    return far.count(), far.area() * dbu * dbu


# WIDE-LINE SPACING
# The wide part of a line is what survives shrinking by half the width and
# growing back. Each spot where a wide part faces metal closer than the rule,
# over a run above the limit, is one violation, and the closest space found
# is returned beside the count. Two wide lines face each other both ways, so
# the markers are merged before counting. On the test layouts the kit's deck
# did not flag two wide Metal1 lines 0.2 um apart, and it checks TM2.bR only
# among its recommended rules.
def wide_spacing(metal, dbu, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    pairs = wide.separation_check(metal, round(space / dbu), False, db.Metrics.Euclidian,
                                  None, round(run / dbu) + 1, None, False)
    markers = db.Region()
    closest = None
    for pair in pairs.each():
        if pair.distance() == 0:
            continue
        markers.insert(pair.polygon(0))
        distance = pair.distance() * dbu
        closest = distance if closest is None else min(closest, distance)
    return markers.merged().count(), closest


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: layout_rules.py GDS [NETLIST]")
    layout, top = load(arguments[0])
    if len(arguments) == 2:
        check_netlist(arguments[1], top)
    dbu = layout.dbu

    count, area = latchup(layout, top)
    print(f"lu_b_violations = {count}")
    print(f"lu_b_area_um2 = {area:.4f}")

    total = 0
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    for rule, name, width, run, space in WIDE_RULES:
        found, closest = wide_spacing(metals[name], dbu, width, run, space)
        total += found
        key = rule.lower().replace(".", "_")
        print(f"{key}_violations = {found}")
        if closest is not None:
            print(f"{key}_closest_um = {closest:.3f}")
    print(f"wide_space_violations = {total}")


if __name__ == "__main__":
    main(sys.argv[1:])
