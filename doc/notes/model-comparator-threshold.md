# Comparator threshold for the model at fast, 70 C

## What failed

The model bench finds the comparator's decision threshold from a staircase
of 17 inputs, vcm - 8 mV to vcm + 8 mV in 1 mV steps, one strobe a step. Its
first cut strobed at 1 MHz from a source, at the project's reltol 1e-4. At
typical and slow y went high once, between 0 and +1 mV and between -1 and
0 mV. At fast_1p32V_70C the decisions read 0 0 1 1 1 0 1 0 0 1 0 0 0 0 1 1 1,
so the bench stopped with no threshold.

## Cause

With the strobe at 64 kHz, high for half the period as from the clock
generator, the decisions at fast were still scattered. On the same deck at
reltol 1e-5 they crossed once, between 0 and +1 mV, and so they did at
reltol 1e-4 with 0.2 ns strobe edges from 100 Ohm. A 1 mV input leaves an
imbalance on the latch nodes of the order of the 130 uV that reltol 1e-4
allows on a 1.32 V node, so the solver's error decided.

## Fix

The threshold deck strobes at 64 kHz with 5 ns edges and runs at reltol
1e-5, in about 3 s. comp_decide and the whole-loop decks run the
comparator at reltol 1e-4. comp_decide's inputs of +/-1 mV are decided
right at every corner there, but a decision within a few mV in the
whole-loop decks may be the solver's as well, which the dead band of the
decision counts already leaves unjudged.
