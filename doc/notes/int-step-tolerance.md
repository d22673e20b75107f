# int1 charge-transfer error depends on reltol

## What failed

int1_step costs 63 to 69 s of CPU a corner, so it was to be cut like
int1_offset. A 500 ns maximum step at the project's reltol 1e-4 saved a
quarter of the time (47 s at typical) and moved cte_pct from 0.158 % to
0.159 %. Before taking that cut, the figure was checked at tighter
tolerances on the unchanged deck at fast_1p32V_70C:

| reltol | cte_pct | step_a_mv | step_b_mv | CPU |
|---|---|---|---|---|
| 1e-4 | 0.196 % | -12.630 | -87.483 | 67 s |
| 1e-5 | 0.147 % | -12.630 | -87.520 | 84 s |
| 1e-6 | 0.147 % | -12.630 | -87.520 | 168 s |

At typical and slow the figure moved the other way and far less, from
0.158 % to 0.161 % and from 0.174 % to 0.177 % at reltol 1e-5 (98 s and
102 s of CPU). CPU times in this note are of ngspice alone, except the 67 s,
which is the whole `signoff sim` call.

## Cause

The error being measured is about 0.11 mV of a 75 mV difference of steps,
close to the 60 to 90 uV that reltol 1e-4 allows on v1 at each time point,
and the 1e-4 run moved step_b by 37 uV. The same tolerance made the
offset bench's step a quarter too small (design note "int1 offset bench at
reltol 1e-4"). At 1e-4 the charge-transfer error reads about 0.05 % high at
fast, which is a quarter of the row.

## Fix

int1_step sets reltol 1e-5 in its deck. In a run of its own at each corner
it gives 0.161, 0.177 and 0.147 % at typical, slow and fast, in 96 to 99 s
of CPU, so its limit is 3 minutes.
