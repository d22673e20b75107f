# int1 offset bench at reltol 1e-4

## What failed

int1_offset took about a minute of CPU a sample (56 s at typical and slow,
61 s at fast), 90 samples in CI. A cheaper deck was made first with the
project's tolerances (reltol 1e-4), and its figures did not hold still. On
one mismatch sample (seed 1) the step of v1 a clock was:

| Corner | reltol 1e-4, 20 ns maximum step | reltol 1e-4, 500 ns | reltol 1e-5, 500 ns | reltol 1e-6, 500 ns |
|---|---|---|---|---|
| typ_1p20V_27C | 11.9 uV | 11.9 uV | 16.5 uV | 16.4 uV |
| slow_1p08V_0C | 12 to 40 uV | 18 to 60 uV | 11.6 uV | |
| fast_1p32V_70C | -118 uV | -118 uV | -160 uV | |

At typical and fast the step was the same in every clock but a quarter too
small. At slow it changed from clock to clock, and with the maximum step.

## Cause

The step is 10 to 200 uV a clock, while reltol 1e-4 lets every node of about
0.6 V settle anywhere within 60 uV at each time point. The charge left on the
summing island at each phase edge is then decided by the time step as much
as by the circuit. The old deck had the same error, and averaging over seven
clocks hid only its scatter.

## Fix

The deck sets reltol 1e-5 for itself. Its step then agrees with reltol 1e-6
within 0.1 uV at typical, and with reltol 1e-5 at a 20 ns maximum step
within 0.1 uV at slow. Because every clock then gives the same step, the deck
releases reset after one clock instead of three, takes the drift over two
clocks instead of seven, and lets the step grow to 500 ns between edges. It
costs 20 to 23 s of CPU a sample (`signoff sim -j 1`, 30 samples at each
corner). At reltol 1e-4 a run of three clocks after the reset clock took 12 s
of ngspice analysis time. The extra cost is in the time points that the
tighter tolerance adds at the clock generator's edges.

The offset figures moved with the fix. On the same five seeds the old and new
decks gave:

| Seed | typical, old | typical, new | slow, old | slow, new | fast, old | fast, new |
|---|---|---|---|---|---|---|
| 1 | 0.047 | 0.066 | 0.115 | 0.047 | -0.594 | -0.638 |
| 2 | 0.167 | 0.062 | 0.052 | 0.053 | -0.465 | -0.586 |
| 3 | -0.087 | 0.085 | 0.112 | 0.083 | -0.579 | -0.702 |
| 4 | 0.263 | 0.092 | 0.089 | 0.085 | -0.883 | -0.650 |
| 5 | 0.163 | 0.172 | 0.125 | 0.165 | -0.598 | -0.582 |

All figures are offset_mv, in mV. The differences run up to 0.17 mV at
typical, 0.07 mV at slow and 0.23 mV at fast. They come from the tolerance
and not from the shorter run. The old deck's timing (three reset clocks,
seven clocks of drift, 20 ns maximum step) at reltol 1e-5 gave 0.0836 and
0.0917 mV for typical seeds 3 and 4, within 1 uV of the new deck.

Over 30 samples the new deck gives these figures (mean, then mean -/+ 3
sigma):

| Corner | Mean | Mean -/+ 3 sigma |
|---|---|---|
| typ_1p20V_27C | 0.106 mV | -0.058 to 0.270 mV |
| slow_1p08V_0C | 0.092 mV | -0.034 to 0.218 mV |
| fast_1p32V_70C | -0.602 mV | -0.817 to -0.388 mV |

The means are close to those of the old deck, and the spread is about half.
Much of the old spread was the solver's scatter and not mismatch.
