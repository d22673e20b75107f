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
 clk ----->[ clkgen: p1 p1a p2 p2a hold, strobe; runs while run ]   [ bias: beta multiplier, rppd, start-up, pd ]
 clk, pd, wake[2:0] -->[ seq (RTL, kit cells): run, rst, ready ]
```

All signals are referred to vcm = avdd/2, and the references are vcm +/- 0.4 V.
The loop is v1 += (u - y)/4 and v2 += (v1 - y/2)/2 in units of 0.4 V, which
gives the noise transfer function (1 - 1/z)^2.

## Results

Every figure below names the bench that made it and says whether it comes
from the schematic (transistor level, with junction areas and estimated wire
loads), from the extracted layout (int1, which is drawn) or from the model.
Unless a row says otherwise, the figures are from the clean-clone CI run of
commit 544fd92 (`make test`, which runs `signoff run` on
signoff/sumwake.toml and then signoff/sumwake_int1.toml). That run ended
SIGNOFF FAIL on two items. int1_offset gave no value in 8 of its 90 runs,
which stopped with "timestep too small" on vcm, and the planted fault
int2_double_cs2 left the model bench with an error at slow instead of a
failing row. Both are repaired in commit 91fa9e6, whose int1_offset and
model figures below come from `signoff sim` runs of that commit at every
corner. The whole CI was run again on a clean clone at commit 6d69db5, on
the circuit of 91fa9e6. There every row of signoff/sumwake.toml that ran
gave the worst figure and the spread over corners listed below, the planted
faults were caught (5 of 5, int2_double_cs2 at 41.0 to 43.1 dB against
62 dB), signoff/sumwake.toml ended SIGNOFF OPEN on the listed
loop_sndr_transistors alone, and signoff/sumwake_int1.toml ended SIGNOFF
PASS. In
signoff/sumwake.toml int1 is simulated from its extraction and every other
block from its schematic. Corners are typ_1p20V_27C, slow_1p08V_0C (wcs
passives) and fast_1p32V_70C (bcs passives). One bench at one corner is
rerun with `signoff sim signoff/sumwake.toml BENCH --corner CORNER`.

| Row | Limit | typical | slow | fast | Source and bench |
|---|---|---|---|---|---|
| int1 charge-transfer error | < 0.2 % | 0.0144 % | 0.0174 % | 0.0121 % | extracted int1, int1_step at reltol 1e-5 |
| op-amp 1 phase margin, worst of phase 1, phase 2 and reset | > 60 deg | 66.0 | 66.6 | 63.6 | extracted int1, int1_loop, loop broken inside the extraction, bias from sumwake_bias |
| op-amp 2 phase margin, worst state | > 60 deg | 79.7 | 78.1 | 78.9 | schematic, int2_loop, bias from sumwake_bias |
| int1 offset, mean -/+ 3 sigma, 30 samples | within 2 mV | -0.0808 to 0.313 mV | -0.0819 to 0.240 mV | -0.893 to -0.370 mV | extracted int1, int1_offset (commit 91fa9e6) |
| bias start-up, release and supply ramp | < 10 us | 0.159 us | 0.177 us | 0.153 us | schematic, bias_start |
| READY after release, wake = 7 | <= 16 clocks | 10 | 10 | 10 | wakeup |
| ones-density, 256 cycles after READY, 0.2 V DC | 0.74 to 0.76 | 0.750 | 0.750 | 0.746 | wakeup |
| density against the model, same cycles | <= 0.02 | 0.0039 | 0.0039 | 0.0000 | wakeup, transistors and model |
| active power, both supplies | < 40 uW | 14.9 uW | (9.75 uW) | (23.5 uW) | wakeup (the row is judged at typical) |
| power-down current, analog supply, 70 C | < 0.5 uA | 0.0391 uA | 0.0126 uA | 0.145 uA | schematic, powerdown |
| SNDR on the model, 0.2 V sine, worst of four records | >= 62 dB | 66.8 dB | 67.9 dB | 65.7 dB | model bench, parameters from the block decks of the same corner (commit 91fa9e6) |
| stretch: SNDR on the model | >= 68 dB | 66.8 dB | 67.9 dB | 65.7 dB | model bench (printed, gates nothing) |
| stretch: in-band input noise, estimate from .noise | < 30 uV | 37.9 uV | 32.3 uV | 44.8 uV | model bench (printed, gates nothing) |
| SNDR on transistors, 0.2 V sine | >= 62 dB | not measured | | | loop_tt runs outside CI (`make loop`, about 6.5 hours of one core); listed in signoff/pending |
| sequencer bench failures | 0 | 0 | | | seq_bench, Icarus, RTL and synthesised cells |
| sequencer outputs unknown after reset | 0 | 0 | | | seq_reset, Icarus |
| sequencer routing, antenna and DRC violations | 0 | 0 | | | seq_flow, stock OpenROAD flow |
| sequencer worst slack, slow and fast, 5 % derate | >= 0 ns | 0.0918 ns | | | seq_flow, kit Liberty 1.08 V 125 C and 1.32 V -40 C |

The drawn int1, in its own configuration (signoff/sumwake_int1.toml, kind
analog), run on its own at commit 91fa9e6:

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (antenna rules not run by the configuration) |
| LVS | match, 88 devices and 25 ports |
| int1 charge-transfer error on the extraction | 0.0144 %, 0.0174 %, 0.0121 % (typical, slow, fast) |
| coupling from Cs1's driven plate a to x, inn and ci | 0.0998 fF against 0.25 fF |
| Cs1/Ci1 against b1 = 1/4, MIM units and extracted capacitance | +0.012 % against +/-0.2 % |
| coupling from b, x and inn to out | 0.322 fF against 1 fF |
| LU.b and wide-line spacing, own check | 0 and 0 violations |
| planted faults | 2 of 2 caught by LVS (a Ci1 row left unwired in the layout script; op-amp inputs swapped in the schematic) |
| verdict | SIGNOFF PASS |

Block figures held by the project's own rows, from the CI run (schematic,
int1 extracted where the bench holds it):

| Figure | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| op-amp 1 open-loop gain | >= 80 dB | 83.1 dB | 84.8 dB | 80.2 dB | opamp_open |
| op-amp 1 stack, smallest Vds - Vdsat | >= 50 mV | 74.9 mV | 64.9 mV | 96.0 mV | opamp_open |
| op-amp 1 start after pd release | < 10 us | 1.15 us | 1.85 us | 0.686 us | opamp_start |
| ib1 | 0.6 to 1.6 uA | 1.00 uA | 0.744 uA | 1.40 uA | bias_start |
| non-overlap gap | >= 1 ns | 3.90 ns | 6.30 ns | 2.80 ns | clkgen_phases, with 100 fF on each phase net |
| p1a ahead of p1, p2a ahead of p2 | >= 1 ns | 2.35 ns | 3.80 ns | 1.66 ns | clkgen_phases, with 100 fF on each phase net |
| hold off to p2 on, p2 off to hold on | >= 1 ns | 1.60 ns | 2.50 ns | 1.30 ns | clkgen_phases, with 100 fF on each phase net |
| p1 off to hold off | >= 15 ns | 23.8 ns | 28.0 ns | 24.2 ns | clkgen_phases, with 100 fF on each phase net |
| strobe after hold | >= 0 ns | 3.32 ns | 5.65 ns | 2.25 ns | clkgen_phases, with 100 fF on each phase net |
| strobe ahead of p1 | >= 0 ns | 0.64 ns | 0.94 ns | 0.47 ns | clkgen_phases, with 100 fF on each phase net |
| comparator delay at 1 mV | < 200 ns | 2.60 ns | 4.04 ns | 2.12 ns | comp_decide |
| comparator offset with kickback, 3 sigma of 30 samples | within 90 mV | -46.5 to 59.1 mV | | | comp_offset (typical only) |
| strobes left undecided, 256 cycles | 0 | 0 | 0 | 0 | wakeup |
| decisions against the sign of v2 | 0 | 0 | 0 | 0 | wakeup |
| v1 and v2 from vcm, 1 us after READY | <= 5 mV | 0.012, 0.17 mV | 0.014, 0.024 mV | 0.0024, 0.47 mV | wakeup |
| v1 and v2 from vcm at READY's edge | <= 5 mV | 1.06, 3.80 mV | 0.87, 3.64 mV | 1.29, 2.48 mV | wakeup |
| analog supply current after READY, from its settled average | within 10 % | 2.33 % | 2.61 % | 0.069 % | wakeup |
| room from settled swing to the swing limit, v1 and v2 | >= 0 mV | 293, 412 mV | 243, 358 mV | 318, 439 mV | wakeup |
| ready after each of four releases, wake = 5 | 8 clocks | 8 | 8 | 8 | wake_modes |
| pd to every switch open | < 500 ns | 5.10 ns | 7.07 ns | 4.23 ns | wake_modes |
| power-down current after a conversion, 70 C | < 0.5 uA | 0.0083 uA | 0.0014 uA | 0.142 uA | powerdown_entry |

In the macro's own load the spacings are shorter: the p1a and p2a advance
fails its 1 ns row at typical and fast, and the hold-to-p2 spacing at fast.

The crossings of the specification's ranges (slow and hot, fast and hot at
1.08 V, fast and cold at 1.32 V, passives crossed against transistors) are run
outside CI by `make crossings` and recorded in doc/crossings.rst. Op-amp 1's
gain misses its 80 dB project row there by 0.8 dB at ff 1.08 V 70 C.

The wakeup and wake_modes decks run the sequencer's RTL through ngspice's
d_cosim (Icarus) behind the kit's buffer cells, so active power counts the
analog blocks and the sequencer's output buffers, not its flip-flops. The
sequencer's cells run on transistors in seq_cells. The whole-loop decks take
the clock from a kit buffer and start from zero node voltages in power-down
(design note "Whole-loop transient runs stop with 'timestep too small'").

### Run times

The clean-clone CI run of commit 6d69db5, with no other run on the machine,
took 58 minutes on 8 cores and 226 core-minutes of user CPU (bash's time),
over the 150 that a 2-core machine may spend within 120 minutes (listed in
signoff/pending as ci_budget). Its CPU was not collected bench by bench. The
largest share is wakeup, whose logs give 32 to 35 minutes of ngspice
analysis a corner. In the CI run of commit 544fd92, with other runs sharing
the machine for part of it, they gave 51 to 56 minutes a corner (about 860
accepted points and 11 to 12 s of CPU a clock). Each bench's `minutes` was
set at least 1.5 times its CPU as measured on this machine by single runs,
which came out about twice the figures of earlier runs.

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

Set-up and the main job (the typical whole-loop record on transistors, run in
segments that restart from saved node voltages where the solver stops; it
prints its progress about every 256 clocks, then the SNDR, and writes
`doc/plots/loop_tt_spectrum.png`; it takes about six and a half hours of one core at about 11 s of CPU a clock):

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
| `make loop-inputs` | the whole loop for 400 clocks at four more inputs (20 mV and 0.35 V sines at 1 kHz, vcm, vcm - 0.35 V), typical and slow, in segments restarted where the solver stops, as in `make loop`; it prints the density, the decision counts and the settled swing, and no SNDR (cases 1 and 3 at typical in design note "The whole-loop record stops on the solver", "Input cases") |
| `make loop-accuracy`, `make loop-accuracy-xtrtol7` | the first 64 clocks after release at the decks' setting, and at xtrtol 7, against a reltol 1e-5 reference |
| `make loop-restart-check` | the record across one restart point against the continuous run |
| `make loop-cost`, `make wakeup-trtol` | points and CPU a clock over 38 clocks at trtol 1 and xtrtol 7, and the wakeup bench at xtrtol 7 |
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
