# Whole-loop transient runs stop with "timestep too small"

## What failed

The decks that run the whole loop for hundreds of clocks (wakeup, loop_tt)
stopped with "Timestep too small" after 40 to 90 clocks. Every retry failed
down to 1e-19 s, and the node that ngspice named (vcm, clk, vin, pd, or
"cause unrecorded") changed from run to run, so it did not point at the
cause. The stops fell on phase edges and on the strobe.

## What was tried

Each change below was run on a copy of the failing deck, at typical.

| Change | Effect |
|---|---|
| 2 fF wire loads on the comparator's tail, sa and sb | stops moved later; runs of 0.4 ms passed |
| cshunt = 0.1 fF on every node | fewer stops, not none |
| KLU in place of the default sparse solver | no change in run time; stops remained |
| reltol 3e-3 | faster, but Newton accepted states in which the comparator never regenerated (both latch outputs at 0.56 V) and y was wrong |
| reltol 1e-3, trtol 50, chgtol 1e-13 | about 340 time points a clock, decisions right over 0.4 ms, stopped after 72 clocks in wakeup with the delay chain jumping 0.36 V in 17 ps |
| reltol 1e-4, trtol 50, chgtol 1e-13 | decisions right; about 730 time points a clock |
| tighter tolerances, gmin, rshunt, itl4 = 100, a 100 ns maximum step | stops moved |

## Status

Open. The decks now run at reltol 1e-4 with trtol 50, chgtol 1e-13, cshunt
and KLU, and wakeup runs through at every corner. At about 5 s a clock
(wakeup, 278 clocks in 24 minutes at typical), the 2048-sample loop_tt
record needs about three hours of one core, more than CI allows, so
loop_sndr_transistors is listed in signoff/pending.

A diagnostic copy of the wakeup deck, kept outside the repository, replaced
the clock generator by pulse sources with the same phase timing. Over the
first 0.5 ms at typical it took 14,118 time points and 44 s, against 29,003
points and 142 s with the clock generator on transistors. The clock
generator's RC delay chain therefore sets about half of the time points and
two thirds of the run time. A clock generator with fewer and faster delay
stages is the next step, with a reduced test case of the stop for the
simulator's maintainers.

## Later findings

These were run on working copies with the second clock generator from gate
delays (design note "Clock generator from gate delays"), not on the macro as
it stands.

- cap_cmim is the kit's capacitor behind a 55 mOhm plate resistance, so
  each unit adds an inner node. With cshunt, that node carries 0.1 fF
  behind 55 mOhm, and an int1_step run that stopped at its first time point
  ran through once cshunt was dropped (and once the resistance was left out
  of a diagnostic copy of the cell). rshunt = 1e12 then kept the floating
  sampling plates from stopping KLU runs.
- 0.5 pF of decoupling on vcm, vrefp and vrefn inside each integrator cured
  int1_step stops that named vcm.
- reltol 1e-3 cut the cost to about 175 time points and 1.4 s of CPU a clock,
  but every corner stopped, 1.5 ns after the breakpoint at the start of a
  falling clock edge, where every retried step failed down to 6e-19 s. chgtol 1e-15 made the run go through but cost 3.6 s a
  clock.
- A ramp that crosses an inverter's threshold stopped runs as it crossed:
  the step had grown to about 10 ns on the ramp and landed in the middle of
  the inverter's transition.
- On a reduced copy of that deck that stopped 1.5 ns after a falling
  clock breakpoint, 50 fF on the clk pin or 20 ns clock edges let it run to
  its end. The whole wakeup deck with 50 fF on clk still stopped, at typical
  39 ns after a falling edge, as hold fell and p2 rose, and at slow its
  start failed.
