# Op-amp gain short of 60 dB

## What failed

The first cut of sumwake_opamp (input pair L 1 um, tail and sink L 2 um, PMOS
loads L 1 um) gave 55 dB open-loop gain at typical, against 60 dB planned.
Each stage gave about 28 dB.

## Cause

The sg13_lv NMOS has a low output resistance even at long channel. At 0.5 to
4 uA and Vds of 0.3 to 0.4 V its gm/gds is about 27 at L 1 um, 34 at 2 um and
55 at 8 um, while the PMOS reaches 200 to 300 at L 1 to 2 um. Longer PMOS
loads alone changed almost nothing, because the NMOS drain conductance of the
input pair and of the current sink dominates both stages.

## Fix

- Input pair L 2 um (W 12 um), which stays inside the tail headroom at 1.08 V
  slow 0 C (tail at about 0.25 V).
- Bias diode, tail and output sink at L 8 um, sink W 64 um for 4x.
- PMOS load and output device at L 2 um.

The gain is now 60.5 dB at typical and 59.9 dB at slow_1p08V_0C (opamp_open).
An input pair at L 4 um adds 1.4 dB but its gate capacitance on inn costs
more charge-transfer accuracy than the gain returns, so it was not kept.
