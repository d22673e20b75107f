# Op-amp output current at half its design value

## What failed

After the sink went to L 8 um the output stage drew 2.3 uA instead of 4 uA,
and the phase margin in the opamp_open load fell to 58 degrees.

## Cause

The bias diode was one finger 16 um wide and the 4x sink was 16 fingers of
4 um. The narrow fingers have a higher threshold, so the mirror ratio was far
from 4.

## Fix

Every device of the bias mirror now has 4 um fingers (diode and tail ng=4,
sink ng=16), and the PMOS output device has the 2 um fingers of the mirror
load (ng=8). The output stage now carries 4.7 uA at typical.
