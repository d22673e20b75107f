# int1 layout against the kit's rules

The first integrator is drawn by layout/sumwake_int1.tcl from the kit's Magic
generators. These are the failures we met on the way to a clean DRC run in
the kit's KLayout deck and an LVS match, each with its cause and fix.

## Generated cells read twice

The second instance of a generated transistor got every terminal at the
same wrong place, and the row came out twice as long. Magic's findlabel
does not work in a cell that already has an instance in the edit cell
("The box is not in the same coordinate system as the window"). The script
now reads the label places and the bounding box of each generated cell once,
when it is made, and keeps them.

## Implant errors at one-sided gate contacts

With the gate contact on top only (botc 0), the generator pulls the guard
ring up to the bottom of the gate. The deck reported pSD.i on all 26 PMOS
devices and pSD.j on all 48 NMOS devices, at the bottom edge of each gate.
Every ringed device now has a gate contact at both ends, and the bottom one
is left unconnected.

## Vias of the L 0.13 um devices

The generator's gate via and diffusion vias of the L 0.13 um devices (the
hold gate and the op-amp's power-down devices) overlap in projection, which
gave M1.b, M2.b, V1.b and M1.d errors. Those devices are drawn without a
ring and without the generator's diffusion vias. Their diffusions are
carried down 0.75 um on Metal1 before the via, and a tap (with its own NWell
for a PMOS) is drawn 1 um to the left of each. The first NWell around such
a tap enclosed it by only 0.03 um (NW.e), so the well is now at least
0.65 um either side of the tap's centre.

## W 0.3 um devices in a ring

The cascode bias diode MCR (W 0.3 um, L 5 um) was first drawn in the guard
ring like every device of L 0.3 um and more. The deck reported M1.d at both
of its diffusion straps and M1.b eight times around them. At W 0.3 um the
generator's gate contacts at both ends come within 0.14 um of the diffusion
contacts, so no strap or via1 pad of the least area fits between them. Every
device of W 0.3 um is now drawn like the L 0.13 um devices below, without a
ring and with a tap beside it.

## rppd without EXTBlock

LVS found no rppd, because Magic writes no EXTBlock (111/0) over it.
layout/extblock.py adds EXTBlock over each PolyRes body and the poly heads
that touch it, 0.18 um larger, and `make layout` runs it on the GDS. Our
first version took the box of each poly piece alone, which left the body
uncovered.

## Via enclosures and least areas

A 0.2 um via1 with Metal1 drawn to its edge gave V1.c and V1.c1, and single
vias between two other vias gave M2.d to M4.d, as did gate buses of a single
pin. Metal1 is now drawn 0.105 um from a via1's centre and 0.15 um along
its run, stacked vias get 0.38 um pads on the metals between, and every bus
is at least 0.6 um long.

## Result

The layout follows the schematic with the hold gate outside the cell (hold
and holdb are ports), 0.5 pF of decoupling on each of vcm, vrefp and vrefn,
and the cascoded op-amp.

| Check | Result | Run |
|---|---|---|
| DRC, kit's KLayout deck | 0 violations | `signoff run signoff/sumwake_int1.toml -j 2` |
| LVS | 73 devices, 39 nets and the 25 ports of the schematic match | same |
| LU.b, own check | 0 | same, bench int1_layout_rules (`make layout-rules`) |
| wide-line spacing, own check | 0 on Metal1 to Metal5 and TopMetal2 | same |
