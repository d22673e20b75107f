# int1 offset on the extraction

## What failed

Once sumwake.toml took int1 from its layout, int1_offset on the nominal
sample (`signoff sim signoff/sumwake.toml int1_offset --corner
typ_1p20V_27C --samples 0`) gave -6.71 mV, with v1 moving by -1.68 mV every
clock. The schematic's mean over 30 samples is 0.11 mV.

## Cause

The Metal2 columns that carry hold, holdb and inn across the device row
stood side by side, 1 um apart, over the whole height of the channels. The
extraction put 1.58 fF between holdb and inn. hold switches in different
loop states at its two edges, so the charge it puts on the op-amp input does
not cancel over a clock.

## Fix

inn's column now stands 9 um from holdb's, beyond Magic's 8 um coupling
halo, and the hold gate's buses take the far end of the lower channel, past
the bias and op-amp nets. holdb to inn fell to 0.12 fF. inn to pd is still
1.40 fF, but pd does not move while the integrator runs.

| Corner | offset_mv, first layout | offset_mv, fixed layout | int1_step cte_pct, fixed layout |
|---|---|---|---|
| typ_1p20V_27C | -6.71 | 0.45 | 0.161 % |
| slow_1p08V_0C | | 0.43 | 0.175 % |
| fast_1p32V_70C | | -0.33 | 0.151 % |

These are nominal samples. Over 30 mismatch samples at typ_1p20V_27C on
the extraction (`signoff sim signoff/sumwake.toml int1_offset --corner
typ_1p20V_27C -j 1`, 12.7 minutes of CPU) the mean is 0.30 mV and mean plus
3 sigma is 0.61 mV, against 0.11 and 0.27 mV on the schematic. The
30-sample runs at slow and fast have not been made.

## After the cascoded op-amp

The hold gate now sits in the clock generator, so hold and holdb reach the
cell as ports and run only on their own tracks of the gate channel, up to
the gates of M13 and M14. inn's column was kept 9 um beyond M14's gate
column. The extraction of the redrawn layout gives 0.031 fF from each of
hold and holdb to inn, and none from pd to inn.

With int1 from that extraction, `signoff sim signoff/sumwake.toml
int1_offset --corner typ_1p20V_27C --samples 2` gives 0.065 and 0.141 mV on
the two mismatch samples (42 s of CPU for both). The 30-sample runs on this
layout have not been made.
