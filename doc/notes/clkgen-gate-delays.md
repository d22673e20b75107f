# Clock generator from gate delays

## What failed

The RC delay chains of sumwake_clkgen set most of the whole loop's run time:
about 650 of 720 time points a clock fall at their taps, 80 ns apart, and
wakeup takes 4 to 5 s of CPU a clock. Two generators from gate delays were
built in working copies. Neither has landed, because the whole-loop runs on
them stop with 'timestep too small' at some corners.

## The second cut

hold and holdb move from the integrators into the generator, and each edge
of the phases waits for the state it needs:

- p1ab = NAND(clki, run, hold) and p2ab = NAND(clkn, run, hl), with hl the
  inverse of hold, so a phase starts only once the hold gate has moved.
- holdb = NAND(an, p2ab, p2l, run) with an = NAND(clkn, run, p1l), so hold
  falls only once p1l has risen and rises only once p2a and p2 are low.
- p1l follows p1 through a settling delay, because op-amp 1 must settle
  the kick of int2's sampling switch on v1 before hold opens and C3 keeps
  its input error.
- p1b = NOR(p1a, d1b), with d1b p1a through two slow inverters, so p1 rises
  one stage after p1a and falls about 2 ns after it. p2 follows p2a the
  same way.
- hl and p2l are inverters of L 1u, which keep the order of hold and p2 at
  1 ns or more at fast in clkgen_phases, with 100 fF on each phase net.
  With run low, hold is low, so power-down opens Ci's switch to inn as the
  sequencer clears run.

clkgen_phases with a ramp as the settling delay (ns):

| Figure | typical | slow | fast |
|---|---|---|---|
| gap between the families | 3.9 | 6.3 | 2.8 |
| p1a ahead of p1, p2a ahead of p2 | 2.35 | 3.81 | 1.67 |
| p1 off to hold off | 25.6 | 39.6 | 19.2 |
| hold off to p2 on | 1.7 | 2.6 | 1.3 |
| p2 off to hold on | 1.7 | 2.5 | 1.2 |

## What was run

| Settling delay | int1_step (typical, slow, fast) | wakeup |
|---|---|---|
| Ramp on a long PMOS into a Schmitt trigger | stopped at the trigger's snap, whose inner nodes had no capacitance | not run |
| None (1.0 to 2.2 ns from gates) | 0.256 % at fast with ngspice's default time-step control | typical ran through twice (2.2 to 2.5 s of CPU a clock); fast stopped at clock 121 |
| Ramp into an inverter (L 0.5u) | 0.162, 0.173 and 0.159 % at reltol 1e-5 | stopped at clocks 29 to 75, 23 to 35 ns after a falling edge, as the ramp crossed |
| Three inverters of L 6u (32 to 45 ns) | not run | typical ran through; fast stopped at clock 75; slow failed its start |

- Without a settling delay the charge-transfer error breaks its row at fast,
  so the delay stays. With the loose time-step control of the whole-loop
  decks (trtol 50, chgtol 1e-13) int1_step read 0.172 % for the same cut,
  so it misreads the error.
- The wakeup runs that stopped without a ramp did so 1.5 ns after the
  breakpoint at the start of a falling clock edge, before the edge had
  reached the generator. The same point stopped runs at reltol 1e-3 (see
  the design note on whole-loop transient runs).
- In the runs that went through at typical, the clusters of time points at
  each edge were about 8 ns long at about 17 points a nanosecond, and the
  run cost 390 accepted points a clock against 720 with the RC chains.

## Status

Landed with a fourth settling delay: two inverters of L 6u, then three
inverters of falling length (L 1.5u, 0.5u, 0.13u), so that no slow ramp
drives a minimum gate directly (design note on whole-loop transient runs).
int1_step gave 0.162, 0.173 and 0.157 % on it with the former op-amp.

The two L 6u stages then got a fast device each in the reset direction, so
the delay resets within the rising edge and ramps only after the falling
one (design note "Clock generator events and the cost of the whole loop").
clkgen_phases on it (commit 9ab66a1) gives 23.8, 28.0 and 24.2 ns from p1
off to hold off at typical, slow and fast, and every other row as before.
int1_step on the extracted int1 gives 0.0144, 0.0174 and 0.0121 %.
