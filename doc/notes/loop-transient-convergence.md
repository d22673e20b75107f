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
