# Op-amp gain limited by the NMOS drain conductance

## What failed

The first cut of sumwake_opamp (input pair L 1 um, tail and sink L 2 um, PMOS
loads L 1 um) gave 55 dB open-loop gain at typical, against 60 dB planned.
Each stage gave about 28 dB. Longer devices brought it to 60.5 dB at typical
and 59.9 dB at slow_1p08V_0C, but int1_step then gave 0.161, 0.177 and
0.147 % at typical, slow and fast. That is close to the specification's
0.2 % before extraction adds capacitance on inn, so we wanted at least 70 dB
and at most 0.1 % on the schematic.

## Cause

The sg13_lv NMOS has a low output resistance even at long channel. At 0.5 to
4 uA and Vds of 0.3 to 0.4 V its gm/gds is about 27 at L 1 um, 34 at 2 um and
55 at 8 um, while the PMOS reaches 200 to 300 at L 1 to 2 um. Longer PMOS
loads alone changed almost nothing, because the NMOS drain conductance of the
input pair and of the current sink dominates both stages.

An input pair at L 4 um adds 1.4 dB, but its gate capacitance on inn costs
more charge-transfer accuracy than the gain returns (design note "int1
charge-transfer error at the 0.2 % limit"), so it was not kept.

## First fix

- Input pair L 2 um (W 12 um).
- Bias diode, tail and output sink at L 8 um, sink W 64 um for 4x.

## Second fix

The first stage is cascoded, so its output resistance is set by the PMOS
mirror. The input pair and everything else on inn are unchanged.

- NMOS cascodes M1C and M2C (L 2 um, W 12 um) sit between the input pair and
  the mirror.
- The mirror load is W 8 um at L 1 um (it was W 2 um at L 2 um), so it runs in
  weak inversion and leaves nd at 0.69 V at slow_1p08V_0C. The output device
  follows at 8 times, W 64 um.
- The cascode gate vcasc is the drain of a diode MCR (L 5 um, W 0.3 um) whose
  source is the tail itself, so vcasc follows the input common mode. MPS
  feeds it 0.25 uA, mirrored from one finger of the bias diode (M5C into
  MPD), and one more finger of the tail sink (M5B) takes that current back,
  so the pair keeps its 1 uA (design note "Cascoded op-amp dead after
  power-down release").
- M15 pulls vcasc to vss and M16 pulls MPD's gate to avdd in power-down.

opamp_open prints the smallest Vds less Vdsat (PSP's vdss) of the tail, the
input pair, the cascodes and the mirror's output device as sat_margin_mv. The
project row opamp1_saturation holds it at 50 mV or more, and opamp1_gain now
asks for 80 dB. The crossings were run with `--at temp=70` on slow and
`--at temp=0` on fast.

| Corner | gain_db | sat_margin_mv | int1_loop pm_deg | int2_loop pm_deg | int1_step cte_pct |
|---|---|---|---|---|---|
| typ_1p20V_27C | 83.1 | 74.9 (M2) | 84.5 | 89.4 | 0.0092 % |
| slow_1p08V_0C | 84.8 | 64.9 (M2) | 86.2 | 90.3 | 0.0228 % |
| fast_1p32V_70C | 80.2 | 96.0 (M2) | 81.7 | 88.3 | 0.0043 % |
| ss, 1.08 V, 70 C | 81.5 | 70.1 (M2C) | 84.7 | 89.3 | not run |
| ff, 1.32 V, 0 C | 83.5 | 66.3 (M2) | 83.3 | 89.1 | not run |

Before the change the phase margins were 77.7, 79.7 and 75.1 degrees in
int1_loop and 87.0, 87.9 and 86.1 degrees in int2_loop at typical, slow and
fast.

In the opamp_open deck the op-amp draws 7.40 uA at typical with its bias
diode (6.81 uA before). A copy of that deck with ib2 (0.5 uA) in place of ib1
gives op-amp 2 3.82 uA (3.52 uA before) and 84.7 dB. At that current MCR's
shift is smaller, and M2 of op-amp 2 keeps 38 mV at ff 1.32 V 0 C and 43 mV
at slow_1p08V_0C in that copy. Op-amp 2 has no saturation row of its own.
