# Clock generator from gate delays, first attempt

## What was tried

The RC delay chains of sumwake_clkgen cost most of the whole loop's run time
(about 650 of 720 time points a clock fall at their taps). A first cut
replaced them with minimum-length gates: the non-overlap and the advance of
p1a and p2a came from one or two gate delays, and hold moved from the
integrators into the clock generator, as hold = run and not phase 2, with p1
and p2 started only from holdb so that the two Ci switches cannot overlap.
The cut was run in its own working copy and is not in the repository.

| Run | Result |
|---|---|
| clkgen_phases, typical | gap 2.7 ns, advances 2.0 ns |
| clkgen_phases, slow | gap 4.8 ns, advances 3.4 ns |
| clkgen_phases, fast | stopped with 'timestep too small' at node run in one version |
| int1_step, fast, hold opening 2 ns after p1 falls | 0.254 % (row 0.2 %) |
| int1_step, slow, same | 0.182 % |
| wakeup, typical | stopped with 'timestep too small' at 0.70 ms, later at 1.51 ms, both about 20 ns after a falling clock edge; 398 accepted points and 2.3 s of CPU a clock up to the stop |

## What was learned

- int2's sampling switch kicks v1 as p1 falls, and int1 must settle that
  through Ci before hold opens. With hold opening 2 ns after p1 the
  charge-transfer error rose to 0.22 % at typical and 0.25 % at fast. The
  next cut delayed hold by 15 to 28 ns, which brings back one slow node.
- That slow node must not cross the threshold of a plain inverter with a
  slow ramp: in the whole loop such a crossing stopped the run. A
  regenerative pull-down once the ramp starts was the next step.
- The stops moved from the strobe (0.3 us after the rising edge) to the
  falling edge, so fast edges alone did not cure them.

## Status

Open, and listed in signoff/pending. The RC-chain generator stays in the
macro, and loop_tt is still too slow for CI.
