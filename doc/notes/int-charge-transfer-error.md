# int1 charge-transfer error at the 0.2 % limit

## What we see

int1_step gives a charge-transfer error of 0.193 % at typical, 0.180 % at
slow_1p08V_0C and 0.181 % at fast_1p32V_70C, just inside the 0.2 % row. The
measured step is about 0.15 to 0.19 % smaller than
(Cs1/Ci1)(vin - vref) for both input levels, so this is a gain error, not
offset.

## Cause

The auxiliary capacitor C3 removes the op-amp offset and the v1/A term that
would otherwise make the integrator leak, but the step itself keeps a
first-order gain error. A charge-conservation model of the switched network
(ideal switches, op-amp gain A, capacitance Cp on inn) gives, for the step
seen at the end of phase 1 (when int2 samples v1):

| A | Cp on inn | error, end of phase 1 | error, end of phase 2 |
|---|---|---|---|
| 1000 | 0 | 0.150 % | 0.050 % |
| 1000 | 0.1 pF | 0.165 % | 0.065 % |
| 1000 | 0.3 pF | 0.195 % | 0.095 % |

In phase 2 the summing node moves by the change of v1 divided by A, and Ci1's
inner plate sits at inn = -v1/A in phase 1 but near zero in phase 2. Both
terms scale with 1/A, so the error is about (1.5 + Cp/0.67 pF)/A rather than
1/A^2. Raising A with a longer input pair (L 4 um) did not help, because the
larger gate capacitance on inn grew the second term as fast as the first one
shrank.

## Status

Closed on the schematic. With op-amp 1 cascoded (design note "Op-amp gain
limited by the NMOS drain conductance") the gain is 80 to 85 dB, and int1_step
at reltol 1e-5 gives 0.0092, 0.0228 and 0.0043 % at typical, slow and fast.
On the extracted int1, int1_step gives 0.0147, 0.0176 and 0.0122 % (design
note "int1 charge-transfer error on the first extraction").
