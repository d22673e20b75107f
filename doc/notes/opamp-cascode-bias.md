# Op-amp cascode bias out of balance at the temperature ends

## What failed

The first cascoded cut of sumwake_opamp had its mirror at W 4 um, L 1 um and
the cascode bias diode MCR at L 4 um, W 1 um. At slow_1p08V_0C it left the
input device M1 24 mV below its Vdsat (tail 0.27 V, M1's drain 0.34 V). A
narrower and longer diode (L 8 um, W 0.3 um) put M1 74 mV above Vdsat at
slow, but at ss 1.08 V 70 C it left the cascode M1C only 22 mV above, while
M1 had 107 mV. These figures are from ngspice runs of the opamp_open deck
around candidate netlists at the five corners named below.

## Cause

The room between the tail and the mirror's diode node nd is smallest at ss
1.08 V 70 C (0.38 V with the W 4 um mirror), and each weak-inversion device
needs 0.10 to 0.12 V of Vdsat, so there is only about 0.15 V of margin to
share. A narrow diode in strong inversion gains Vgs as the temperature rises,
while the wide cascode in weak inversion loses it. M1's Vds therefore grew by
57 mV from 0 C to 70 C at ss 1.08 V and took the margin from M1C. At ff
1.32 V 0 C the split went the other way, toward M1C.

## Fix

- The mirror went to W 8 um, which lifted nd by 25 to 32 mV at slow, at ss
  1.08 V 70 C and at ff 1.32 V 0 C.
- MCR was swept over W 0.15 to 1 um and L 2 to 8 um at typical, slow, fast,
  ss 1.08 V 70 C and ff 1.32 V 0 C. Once MPS was fed from the bias (design
  note "Cascoded op-amp dead after power-down release") the sweep was run
  again around the best size. L 5 um, W 0.3 um gives the largest smallest
  margin of those tried: 64.9 mV at slow (M2), 70.1 mV at ss 1.08 V 70 C
  (M2C) and 66.3 mV at ff 1.32 V 0 C (M2), in opamp_open.

The project row opamp1_saturation holds the smallest margin at 50 mV or more
at the three corners.
