# Clock generator events and the cost of the whole loop

## Design

The generator switches at eight separate moments a clock, and the project
rows keep each of them apart:

| Edge | Moment | Held apart by |
|---|---|---|
| clk rises | p2a opens | |
| | p2 opens | adv2_ns, 1 ns or more |
| | hold closes | p2_hold_ns, 1 ns or more |
| | p1a, p1 and the strobe rise | hold_strobe_ns, above 0 |
| clk falls | p1a opens, the strobe falls | |
| | p1 opens | adv1_ns, 1 ns or more |
| | hold opens | p1_hold_ns, 15 ns or more |
| | p2a and p2 close | hold_p2_ns, 1 ns or more |

The settling delay between p1 and hold is two inverters of L 6u and a taper
of L 1.5u, 0.5u and minimum length. Each of the two long-channel stages now
has a fast device in parallel in the reset direction (MFN on t1, MFP on t2).
The delay therefore ramps only after the falling clock edge, and as p1 rises
the whole chain flips within the rising edge's own cluster of time points
instead of ramping again 10 to 22 ns later.

The strobe follows p1b, as p1 does, but its net is lighter, so in
clkgen_phases, with 100 fF on each phase net, it crosses mid-supply 0.48 to
0.95 ns ahead of p1 and 2.2 to 5.6 ns after hold. Both figures are project
rows now (clock_strobe_after_hold and clock_strobe_before_p1).

## Cost before and after

loop_cost runs the first 38 clocks after the release of the wakeup deck (40
clocks of run in all) at typical, one ngspice thread, and counts the time
points within 100 ns of each clock edge. The machine ran five or six other
ngspice jobs at the same time, so the CPU figures carry about 10 % of load
noise. The accepted points do not.

| Generator | Setting | Result | Points a clock | CPU a clock |
|---|---|---|---|---|
| as landed (commit 3b8508a) | trtol 1 | ran through | 841 | 6.4 s |
| as landed | xtrtol 7 | stopped at 210.961 us | 419 up to the stop | |
| reset settling delay (commit 9ab66a1) | trtol 1 | ran through | 838 | 7.0 s |
| reset settling delay | xtrtol 7 | ran through | 449 | 3.8 s |

The whole wakeup bench on the reset settling delay (commit 9ab66a1) ran
its 4.35 ms, 278 clocks, at every corner as in CI and at typical with
xtrtol 7, and met every row each time:

| Corner, setting | READY | Density | Undecided, wrong | Power | Density delta | Points a clock | CPU a clock |
|---|---|---|---|---|---|---|---|
| typical, trtol 1 as in CI | 10 clocks | 0.750 | 0, 0 | 14.95 uW | 0.0039 | 858 | 7.4 s |
| slow, trtol 1 as in CI | 10 clocks | 0.750 | 0, 0 | 9.76 uW | 0.0039 | 907 | 7.8 s |
| fast, trtol 1 as in CI | 10 clocks | 0.750 | 0, 0 | 23.5 uW | 0.0039 | 814 | 7.0 s |
| typical, xtrtol 7 | 10 clocks | 0.750 | 0, 0 | 14.96 uW | 0.0039 | 458 | 5.1 s |

These ran two at a time beside up to five other ngspice jobs on the
machine, so their CPU figures are high against loop_cost's.

## What failed

- The late ramp after the rising edge was cheap. Over one clock of the
  trtol 1 run, the 1 ns bins after the rising edge hold 24, 76, 41, 43, 52,
  45 and 31 points, and the ramp's crossing at 22 ns only 24. The reset
  moved about 20 of those into the rising cluster, so the saving came to 3
  points a clock.
- The points of a cluster follow the integrators, not the generator's own
  gates. Right after each phase edge the step falls to 10 to 25 ps for
  several nanoseconds while the summing nodes, the op-amps and the switch
  charge settle, at 40 to 90 points a nanosecond at trtol 1. The t1 and t2
  crossings, which move no switch, cost 10 to 13 points each.
- The eight moments above cannot merge further without easing a row. In
  clkgen_phases, with 100 fF on each phase net, each 1 ns row at fast is 1.6
  to 2.4 ns at the typical corner, so the rising cluster stays about 5 ns
  long and the cluster at hold and p2 about 3 ns.
  Cutting those gaps to the 1 ns bound at fast would save an estimated 50 to
  100 points a clock at trtol 1, from the point densities above (not run),
  and would leave no margin at the crossings.
- Slower phase edges do not help. With the five output inverters (p1a, p1,
  p2a, p2, hold) of the commit 9ab66a1 cell at half width, loop_cost at
  trtol 1 took 849 points a clock against 838, so the integrators'
  transients cost about the same at half the drive. The change was not
  kept.
- No generator reaches 1.2 s of CPU a clock. At xtrtol 7 the loop takes
  about 450 points a clock, that is 3.8 s on this machine, because each
  separate phase edge starts its own settling transient in the integrators.

## The xtrtol line of the decks

ngspice applies `set xtrtol=N` only where the option trtol is above 1, and
loop_common sets `.option trtol=1` for the restarted segments of the record.
In every deck that includes loop_common, a changed xtrtol line therefore
leaves the run at trtol 1, and ngspice prints no trtol line at all. A deck
run at another trtol must also raise the option, and the last `.option`
line of a deck wins. loop_cost, loop_accuracy and the new wakeup_trtol bench
do both, and check the value in the run's printed options.

## Accuracy at xtrtol 7

loop_accuracy_xtrtol7 runs the first 64 clocks after the release at xtrtol 7
and reltol 1e-4 against the reltol 1e-5, trtol 1 reference, as the accuracy
target does for the CI setting. On the reset settling delay (commit 9ab66a1,
typical):

| Figure | Value |
|---|---|
| bits compared, bits that differ | 64, 0 |
| largest v1 difference | 62.6 uV, at the first phase end (23.42 us) |
| largest v1 difference from the second phase end on | 32.2 uV |
| largest v2 difference | 472 uV, at 1.031 ms |
| points and CPU a clock, xtrtol 7 | 453, 5.2 s |
| points and CPU a clock, reference | 1734, 14.6 s |

The first phase end lies 0.12 us after the release, while the op-amps start
and before run rises, so the generator plays no part there. The same 62.6 uV
and 114.8 uV (v2) were seen there on the former generator (design note
"Whole-loop transient runs stop with 'timestep too small'"). xtrtol 7
therefore misses the 50 uV bound on v1 at that one instant and meets it
everywhere after, and it is not taken into the decks.

## Status

The generator with the reset settling delay meets every clkgen_phases row at
every corner, and int1_step on the extracted int1 gives 0.0144, 0.0174 and
0.0121 % at typical, slow and fast. The settling delay was not shortened
(23.8 to 28.0 ns against the 15 ns row). The whole loop at xtrtol 7 now runs
through at typical, but it misses the accuracy bound at the first phase end
and still costs about 450 points a clock, far from the 1.2 s target. The
decks stay at trtol 1, and loop_sndr_transistors, whole_loop_trtol and
ci_budget stay listed.
