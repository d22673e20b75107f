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
and KLU. At about 730 time points a clock and 5 to 10 ms a point, the
2048-sample loop_tt record needs about two hours of one core, more than CI
allows, so loop_sndr_transistors is listed in signoff/pending. The next
steps are a clock generator with fewer and faster delay stages (its delay
chain sets most of the time points at each edge) and a reduced test case
of the stop for the simulator's maintainers.
