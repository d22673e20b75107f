# Clock generator from gate delays

## What failed

The RC delay chains of the first sumwake_clkgen set most of the whole loop's
run time: about 650 of 720 time points a clock fell at their taps, 80 ns
apart, and wakeup took 4 to 5 s of CPU a clock. A first cut from
minimum-length gates was run in a working copy and did not land. Its
charge-transfer error reached 0.254 % at fast with hold opening 2 ns after
p1, and its wakeup run stopped with 'timestep too small' about 20 ns after
a falling clock edge.

## What was tried

| Cut | p1 off to hold off | Result |
|---|---|---|
| Ramp on a long PMOS into a Schmitt trigger | 27 ns typical | int1_step stopped at the trigger's snap, whose inner nodes had no capacitance |
| Ramp into a plain inverter (L 0.5u) | 19 to 40 ns | int1_step met; wakeup stopped 28 to 31 ns after falling edges while every node, the inner node of the ramp's cap_cmim too, carried cshunt |
| No ramp, order from gates alone | 1.0 to 2.2 ns | int1_step 0.256 % at fast with ngspice's default time-step control, 0.172 % with trtol 50 |
| Ramp into a plain inverter, no cshunt | 19 to 40 ns | int1_step 0.160, 0.176 and 0.156 % at typical, slow and fast |

- The settling time does matter at fast. The loose time-step control of the
  whole-loop decks (trtol 50, chgtol 1e-13) misread the charge-transfer
  error by up to 0.08 %, so int1_step keeps ngspice's defaults.
- The int2 sampling switch kicks v1 as p1 falls, and op-amp 1 needs some
  20 ns at fast to settle that before hold opens and C3 keeps its input
  error.

## The generator as built

Each edge of the phases waits for the state it needs:

- hold falls 19 to 40 ns after p1, once a ramp on a long PMOS has crossed
  an inverter's threshold (p1l).
- p1ab = NAND(clki, run, hold) and p2ab = NAND(clkn, run, hl), with hl the
  inverse of hold, so a phase starts only once the hold gate has moved.
- holdb = NAND(an, p2ab, p2l, run) with an = NAND(clkn, run, p1l), so hold
  falls only once p1 is low and rises only once p2a and p2 are low.
- p1b = NOR(p1a, d1b), with d1b p1a through two slow inverters, so p1 rises
  one stage after p1a and falls about 2 ns after it. p2 follows p2a the
  same way.
- hl and p2l are inverters of L 1u, which keep the order of hold and p2 at
  1 ns or more at fast.

The order is structural. With run low, hold is low, so power-down opens Ci's
switch to inn as soon as the sequencer clears run.

clkgen_phases at typical, slow and fast (ns):

| Figure | typical | slow | fast |
|---|---|---|---|
| gap between the families | 3.9 | 6.3 | 2.8 |
| p1a ahead of p1, p2a ahead of p2 | 2.35 | 3.81 | 1.67 |
| p1 off to hold off | 25.6 | 39.6 | 19.2 |
| hold off to p2 on | 1.7 | 2.6 | 1.3 |
| p2 off to hold on | 1.7 | 2.5 | 1.2 |

The project rows on the clock state what the integrators need: 1 ns of
order at every step, and 15 ns from p1 off to hold off. Their earlier figures of 50 ns of gap and 20 ns of
advance were the RC chains' own delays, not a need of the integrators.

## Cost

Each rising clock edge now brings one cluster of switching about 8 ns long,
and each falling edge two, instead of four or five clusters 80 ns apart.
The figures of the whole-loop runs are in the README.
