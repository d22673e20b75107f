# Lewis-Gray comparator, first cut

## What was built

A Lewis-Gray cell was built in a working copy with the ports of
sumwake_comp. Each input device (W/L 2u/2u, triode) runs from its latch
NMOS source to vss with no shared tail, and a clocked NMOS switch sits
between each output and its latch NMOS. An inverted strobe through about
4 fF on each input cancels the kickback, and isolation inverters with a low
threshold feed the SR latch. It has not landed.

| Run | typical | slow | fast |
|---|---|---|---|
| comp_decide, +/-1 mV | right | right | right |
| comp_decide, delay | 6.2 ns | 8.9 ns | 5.5 ns |
| comp_decide, idd_off | 3.4 nA | 0.36 nA | 38.6 nA |
| offset without mismatch | -0.76 mV | stopped | -3.77 mV |

- With inp through 10 kOhm and inn through 200 Ohm, the kickback gave
  -11.3 mV of offset before cancellation and -0.76 mV after it. The
  present cell shows about +7 mV in the loop.
- A bench comp_offset steps the input in two passes (4 mV, then 0.5 mV
  steps) and needs reltol 1e-5, because at 1e-4 decisions came out wrong by
  up to 25 mV. Over 30 samples at typical, 27 ran and gave -19.8 to
  +16.8 mV at 3 sigma. Three stopped with 'timestep too small' at a strobe
  edge.

## What failed

wakeup at typical on the new cell stopped with 'timestep too small' at
clock 53, 0.33 us after a rising clock edge, just before the strobe rose.
Two earlier versions stopped at the same point of the clock. 2 fF on every
inner node of the comparator moved the stop earlier. The cause is not
found, and the cell stays out of the macro until the whole loop runs
through on it.

## Other failures on the way

- Both outputs dip to about 0.55 V together during regeneration, and
  isolation inverters switching at 0.58 V let the race into the SR latch
  decide. Inverters switching at 0.33 to 0.36 V fixed it.
- Strobe switches of L 0.5u leaked 114 nA at fast in reset, and minimum
  length brought that to 38.6 nA.
- The offset of one sample moved from -2.8 to +11.2 mV when the strobe
  edge went from 0.28 ns to 0.13 ns, which is not explained yet.

## On the clock generator from gate delays

The same cut was run in wakeup on the landed generator (buffered clock,
sharpened settling delay, uic start, sparse solver). Typical was not run. At
slow it stopped at clock 148, 28 ns after a falling clock edge, as the
settling delay's second long inverter fell into its first sharpening stage
with steps of 1 to 3 ns. trtol at 7, 20 and 50 stopped at the same instant to
six digits, so the step there is set by chgtol (1e-13 in these decks), not
by trtol. The StrongARM-type latch ran through at every corner with the same
settings (at slow and fast with the former op-amp), so it stays in the
macro.
