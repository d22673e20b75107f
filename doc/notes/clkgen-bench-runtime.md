# Clock generator testbench stalls

## What failed

clkgen_phases stopped with "Timestep too small" at node x1 at slow, and at
other corners once the output step was changed. Runs that did finish took
3.5 minutes for 185 us.

## Cause

- The strobe load (the real comparator) had inp and inn tied to the same
  node. A perfectly balanced latch stays metastable in simulation, so each
  strobe left the solver on a knife edge.
- The series nodes of the NAND and NOR stacks hold only junction charge
  while their upper device is off.
- `tran 1n` limits the step to 1 ns for the whole run.

## Fix

The comparator load now sees inp 10 mV above inn through 5 kOhm. Every inner
net of the clock generator carries 1 fF of estimated wiring (cap_cpara), and
the deck prints at 10 ns. The run takes about 35 s and the figures agree
with the 1 ns run within 0.1 ns.
