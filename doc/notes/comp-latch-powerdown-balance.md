# Power-down current of 4.3 uA at slow, 70 C

## What failed

powerdown_current read 4.26 uA at slow_1p08V_0C, 70 C, against 0.04 uA at
typical and 0.16 uA at fast.

## Cause

The operating point left the comparator's SR latch at its balance point,
q = qb = 0.53 V. With strobe low in power-down nothing disturbs the latch,
so the transient kept it there, and the latch gates and the y buffers drew
crowbar current. A settled latch, in either state, draws leakage only.

## Fix

The powerdown bench starts the latch in one state (an initial condition on
q and qb). powerdown then reads 0.040, 0.013 and 0.157 uA at typical, slow
and fast (powerdown at every corner, 70 C).
