# Bias power-down leakage

## What failed

The first cut of sumwake_bias drew 18 nA from avdd with pd high in bias_start at fast_1p32V_70C. That is within the power-down budget, but it was 70 times the typical figure and came from one branch.

## Cause

In power-down the clamp holds vpb at avdd, so the four long MN2 devices (L 4u) sat with the full supply across them and their gates at vss. Long devices have the low threshold, and they leaked about 3 nA each through R1 to vss. MN7 (L 1u) leaked another 4 nA from the precharged start-up node st. The currents were found with a zero-volt source in series with every drain in an operating point at pd high.

## Fix

A minimum-length NMOS switch gated by pdb was placed at the foot of R1 (MN10) and under MN7 (MN11). Every leaking path now ends in an off minimum-length device. MN10 adds about 0.7 kOhm to the 145 kOhm of R1.

| Run (bench bias_start) | ipd_na before | ipd_na after |
|---|---|---|
| typ_1p20V_27C | 0.87 | 0.07 |
| fast_1p32V_70C | 17.9 | 1.9 |
