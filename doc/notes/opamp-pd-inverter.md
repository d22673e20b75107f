# Power-down inverter wired backwards

The first netlist of sumwake_opamp had the PMOS of the pdb inverter with its
source on pdb and its drain on vss, so pdb could never rise. The labels on
the kit symbol's S (top) and D (bottom) pins had been swapped. Checking the
.subckt lines of every device (D G S B order) found it, and the labels were
corrected before any simulation relied on pdb.
