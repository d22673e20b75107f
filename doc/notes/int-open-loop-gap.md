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

The switch from Ci to inn is now driven by hold = NOR(p2, p2a, pd) and its
inverse, inside each integrator. Ci leaves inn when p2a rises, ahead of p2,
and returns once both are low, so the op-amp loop stays closed through the
gaps and C3 is never shorted across inn and the summing node; pd keeps the
switch open in power-down. With it the integrator outputs hold to within a
millivolt through phase 1, and the wakeup bench gives the expected density
at every corner.

A first version driven by NOR(p2, pd) alone overlapped the two switches by
one gate delay at the start of phase 2, which shorted part of C3's stored
error; int1_step's charge-transfer error rose from 0.13 % to 0.31 % at
typical. With p2a in the gate it reads 0.158 % (int1_step, typical).

hold has since moved into the clock generator (design note "Clock generator
from gate delays"), where p2 starts only once hold has fallen.
