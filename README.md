# sumwake

sumwake is a second-order, 1-bit switched-capacitor delta-sigma modulator macro
for the ECG and EEG channel of a wearable patch chip, in IHP SG13G2 at 1.2 V
(1.08 to 1.32 V, 0 to 70 C). It samples at 64 kHz with an oversampling ratio
of 64, so the signal band is 500 Hz. Both integrators are Nagaraj's
parasitic-insensitive integrator, whose auxiliary capacitor C3 stores the
op-amp's input error in one phase and subtracts it in the next. The macro
powers down to leakage and raises READY a fixed number of clocks after
power-down release.

```
 vin ---->[ int1: Cs1 merged DAC, C3, Ci1 ]--v1-->[ int2: Cs2, Cd2, C3, Ci2 ]--v2-->[ comp + SR ]--+--> y
                ^ vrefp/vrefn by y                      ^ vrefp/vrefn by y                       |
                +-------------------[ dac select: p2 & y, p2 & !y ]<-----------------------------+
 clk ----->[ clkgen: p1 p1a p2 p2a, strobe; runs while run ]   [ bias: beta multiplier, rppd, start-up, pd ]
 clk, pd, wake[2:0] -->[ seq (RTL, kit cells): run, rst, ready ]
```

All signals are referred to vcm = avdd/2, and the references are vcm +/- 0.4 V.
The loop is v1 += (u - y)/4 and v2 += (v1 - y/2)/2 in units of 0.4 V, which
gives the noise transfer function (1 - 1/z)^2.

## Results

Every figure below is from the schematic (transistor level, with junction
areas and estimated wire loads) unless the row says otherwise, and names the
bench that made it. One bench at one corner is rerun with `signoff sim
signoff/sumwake.toml BENCH --corner CORNER`.

The rows of the specification, from the CI configuration run on a clean
clone (`signoff run signoff/sumwake.toml`) unless the last column says
otherwise. Corners are typ_1p20V_27C, slow_1p08V_0C (wcs passives) and
fast_1p32V_70C (bcs passives).

| Row | Limit | typical | slow | fast | Source and run |
|---|---|---|---|---|---|
| int1 charge-transfer error | < 0.2 % | 0.161 % | 0.177 % | 0.147 % | schematic, int1_step at reltol 1e-5 (design note "int1 charge-transfer error depends on reltol"); the row is stated on the extracted layout, which is not drawn yet |
| op-amp 1 phase margin, worse phase | > 60 deg | 77.7 | 79.7 | 75.1 | schematic, int1_loop |
| op-amp 2 phase margin, worse phase | > 60 deg | 87.0 | 87.9 | 86.1 | schematic, int2_loop |
| int1 offset, mean -/+ 3 sigma, 30 samples | within 2 mV | -0.06 to 0.27 mV | -0.03 to 0.22 mV | -0.82 to -0.39 mV | schematic, int1_offset at reltol 1e-5 (design note "int1 offset bench at reltol 1e-4") |
| bias start-up, release and supply ramp | < 10 us | 0.16 us | 0.18 us | 0.15 us | schematic, bias_start |
| READY after release, wake = 7 | <= 16 clocks | 10 | 10 | 10 | schematic, wakeup |
| ones-density, 256 cycles after READY, 0.2 V DC | 0.74 to 0.76 | 0.746 | 0.750 | 0.746 | schematic, wakeup |
| active power, both supplies | < 40 uW | 14.0 uW | 9.2 uW | 22.0 uW | schematic, wakeup (the row is judged at typical) |
| power-down current, analog supply, 70 C | < 0.5 uA | 0.040 uA | 0.013 uA | 0.157 uA | schematic, powerdown |
| SNDR on transistors, 0.2 V sine | >= 62 dB | not measured | | | loop_tt needs about three hours of one core; listed in signoff/pending |
| ready after each of four releases (pd mid-conversion, 8 us pulse, clock stopped), wake = 5 | 8 clocks | 8 | 8 | 8 | schematic, wake_modes (project row) |
| reset after each release, wake = 5 | 6 clocks | 6 | 6 | 6 | schematic, wake_modes (project row) |
| pd to ready low | < 50 ns | 2.9 ns | 3.2 ns | 2.8 ns | schematic, wake_modes (project row) |
| pd to every switch open | < 500 ns | 170 ns | 225 ns | 147 ns | schematic, wake_modes (project row) |
| density against the model, SNDR on the model, noise | | not built | | | listed in signoff/pending |

Block figures held by the project's own rows, same run:

| Figure | typical | slow | fast | Bench |
|---|---|---|---|---|
| non-overlap gap | 78 ns | 104 ns | 68 ns | clkgen_phases |
| p1a and p2a ahead of p1 and p2 | 88 ns | 117 ns | 74 ns | clkgen_phases |
| comparator delay at 1 mV | 2.2 ns | 4.3 ns | 1.5 ns | comp_decide |
| op-amp 1 open-loop gain | 60.5 dB | | 60.2 dB (worst) | opamp_open |
| ib1 | 1.00 uA | 0.74 uA | 1.40 uA | bias_start |
| READY on the sequencer's cells (transistors) | 10 clocks | | | seq_cells |

The wakeup bench also prints the integrators' largest excursion from vcm over
the 256 cycles, transients at the phase edges included: v1 391, 367 and
351 mV and v2 204, 183 and 222 mV at typical, slow and fast. The 0.30 V swing
budget holds the outputs at the end of each phase, which it prints beside
them: v1 249, 236 and 272 mV and v2 178, 159 and 205 mV at typical, slow and
fast.

wakeup also counts the comparator's decisions over the same cycles: strobes
after which y is more than 10 % from a rail 1 us later, and decisions against
the sign of v2 - vcm where v2 is more than 10 mV from vcm. Both counts are 0
at every corner (project rows wake_undecided and wake_wrong). The dead band
of 10 mV leaves out the comparator's offset in the loop, about +7 mV at typical, which the loop
shapes away (design note "Decisions against the sign of v2 in the whole loop").

The wakeup and loop_tt decks run the sequencer's RTL through ngspice's
d_cosim (Icarus) behind the kit's buffer cells, because its standard cells on
transistors stopped the long runs; the cells themselves are run on
transistors by seq_cells. Active power therefore counts the analog blocks
and the sequencer's output buffers, not its flip-flops.

Run times on one core, from the clean-clone CI run of this configuration:
wakeup took 24, 30 and 23 minutes of CPU at typical, slow and fast (278 clocks, 5 to 7 s a clock with the
settling at every phase edge), so its limit is 60 minutes. wake_modes took 3.7 minutes at typical in a run
of its own (signoff sim, 48 clocks). The block benches were timed one run at a
time with `signoff sim -j 1` (user and system CPU of the whole call):

| Bench | typical | slow | fast | minutes |
|---|---|---|---|---|
| int1_offset, one sample | 21 s | 20 s | 23 s | 1 |
| int1_step (reltol 1e-5) | 95 s | 99 s | 97 s | 3 |
| powerdown | 37 s | 35 s | 34 s | 1 |
| clkgen_phases | 38 s | 47 s | 39 s | 2 |
| comp_decide | 37 s | 36 s | 33 s | 1 |
| bias_start | 8 s | 7 s | 7 s | 1 |
| dac_select, opamp_open, int1_loop, int2_loop | 2 to 3 s | 2 to 3 s | 2 to 3 s | 1 |
| seq_cosim | 41 s | | | 2 |
| seq_cells | 195 s | | | 5 |

The block benches then take about 46 core-minutes over the CI
configuration, 32 of them in int1_offset's 90 samples. The whole CI run took 42 minutes on 8 cores
(52 minutes before these cuts), over the 30 minutes aimed at, and still more
than the 150 core-minutes that a 2-core machine allows (listed in
signoff/pending). The 2048-sample loop_tt
record would take about three hours at that rate, so it is stopped in CI at
20 minutes and listed; `make loop` runs it with a limit of four hours. Two
clock generators from gate delays, meant to cut that cost, were tried and
have not landed, because whole-loop runs on them stopped at some corners
(design note "Clock generator from gate delays"). A Lewis-Gray comparator
has not landed for the same reason (design note "Lewis-Gray comparator,
first cut").

`make loop-inputs` runs the whole loop for 400 clocks at four more inputs
(a 20 mV sine, a 0.35 V sine, vcm, and vcm - 0.35 V) at typical and slow,
outside CI. It has not yet been run to its end.

The open rows and the parts not built yet are listed in `signoff/pending`,
which the CI run prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| avdd, vss | supply | analog supply, 1.2 V, and ground |
| dvdd | supply | supply of the wake-up sequencer's standard cells |
| vin | in | input, vcm +/- 0.4 V full scale |
| vcm, vrefp, vrefn | in | common mode avdd/2 and references vcm +/- 0.4 V, from outside |
| clk | in | 64 kHz sampling clock; phase 1 while high |
| pd | in | power-down, high at power-up until both supplies are valid |
| wake[2:0] | in | reset length after release, wake + 1 clocks |
| y | out | bit stream, stable from 1 us after the rising clock edge to the next one |
| ready | out | high once the integrators leave reset after release |

## Using it

The sign-off tool `signoff` must be installed; it is the project's sign-off
and is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

Set-up and the main job (the typical whole-loop record on transistors, which
prints the SNDR and writes `doc/plots/loop_tt_spectrum.png`; it takes about
two hours of one core):

    make loop

The tests (the measurement code's tcltest cases, then `signoff run` on every
configuration in `signoff/`):

    make test

Both commands build what they need first (netlists from the xschem schematics,
the sequencer's synthesis and Icarus builds, the model's build and the int1
layout) and install the Debian packages they call (Tcl, tcllib, gnuplot) where
they are missing. The IHP SG13G2 kit is expected under `PDK_ROOT` (default
`/opt/pdk`), the kit's stock OpenROAD flow under `FLOW_HOME` (default
`/opt/orfs/flow`), and the klayout Python module under `PYTHON_EXE`.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst) |
| `make loop-inputs` | the whole loop for 400 clocks at four more inputs, typical and slow |
| `make sweep` | SNDR of the model against input level at each corner (doc/plots/model_sweep.*) |
| `make seq-flow` | the sequencer through the kit's stock OpenROAD flow |
| `make layout`, `make layout-plot` | the int1 layout from its Magic script, and its picture |
| `make layout-rules GDS=path` | the own check of LU.b and the wide-line spacing rules |
| `make model-spectrum`, `make wakeup-plot WAKEUP_DAT=path` | the datasheet's plots |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: bias, op-amp, both integrators, comparator, clock generator, DAC select |
| spice/ | the hand-written top (sumwake.spice), the analog core and the d_cosim wrapper of the sequencer |
| rtl/ | the wake-up sequencer in SystemVerilog, its self-checking bench and reset test |
| model/ | the real-number model of the macro and its testbench |
| layout/ | the Magic Tcl script that draws int1 |
| flow/ | the sequencer's run of the stock OpenROAD flow |
| scripts/ | the sequencer's Yosys script, the layout-rule check, the plot scripts |
| benches/ | ngspice decks and the Tcl measurement code they call |
| signoff/ | the configurations, the locked limits and the pending list; record/ holds the runs outside CI |
| tests/ | tcltest cases, their inputs in cases/, planted faults in faults/ |
| doc/ | datasheet, design review, crossings, notes on design failures, plots |
