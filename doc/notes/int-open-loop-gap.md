# Integrator loop opened in the non-overlap gaps

## What failed

In the whole loop, both integrator outputs jumped at the start of every
phase 1 by up to twice the step of the phase 2 before it, so the bit stream
ran in long strings of ones and zeros and v1 reached the rails. int1_step,
with y held, did not show it.

## Cause

Ci's inner plate went to inn only while p1 was high and to the summing node
x only while p2 was high. In the gaps between the two phases (about 300 ns
from the clock generator) the op-amp had no feedback at all, so its output
and Ci's floating plate moved with every injected charge. The error returned
as a jump when the loop closed again.

## Fix

The switch from Ci to inn is now driven by hold = NOR(p2, pd) and its
inverse, inside each integrator. Ci stays on inn whenever phase 2 is off,
gaps included, and leaves it only while p2 is high, so the op-amp loop never
opens; pd keeps the switch open in power-down. In the same run the outputs
then held to within 1 mV through phase 1 (run lt5 of the whole loop at
typical, 1.5 ms).

The short overlap at the start of phase 2, when the hold gate follows p2 by
one gate delay, shorts part of C3's stored error, and int1_step's
charge-transfer error rose from 0.13 % to 0.31 % at typical. That row is open
in signoff/pending.
