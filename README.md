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
commit {COMMIT} (`make test`, which runs `signoff run` on
signoff/sumwake.toml and signoff/sumwake_int1.toml). In signoff/sumwake.toml
int1 is simulated from its extraction and every other block from its
schematic. Corners are typ_1p20V_27C, slow_1p08V_0C (wcs passives) and
fast_1p32V_70C (bcs passives). One bench at one corner is rerun with
`signoff sim signoff/sumwake.toml BENCH --corner CORNER`.

| Row | Limit | typical | slow | fast | Source and bench |
|---|---|---|---|---|---|
| int1 charge-transfer error | < 0.2 % | {int1_charge_transfer_error@typ} % | {int1_charge_transfer_error@slow} % | {int1_charge_transfer_error@fast} % | extracted int1, int1_step at reltol 1e-5 |
| op-amp 1 phase margin, worse phase | > 60 deg | {opamp1_phase_margin@typ} | {opamp1_phase_margin@slow} | {opamp1_phase_margin@fast} | schematic, int1_loop on its copy of the integrator (the row is stated on the extraction; listed) |
| op-amp 2 phase margin, worse phase | > 60 deg | {opamp2_phase_margin@typ} | {opamp2_phase_margin@slow} | {opamp2_phase_margin@fast} | schematic, int2_loop |
| int1 offset, mean -/+ 3 sigma, 30 samples | within 2 mV | {int1_offset@typ} mV | {int1_offset@slow} mV | {int1_offset@fast} mV | extracted int1, int1_offset |
| bias start-up, release and supply ramp | < 10 us | {bias_startup@typ} us | {bias_startup@slow} us | {bias_startup@fast} us | schematic, bias_start |
| READY after release, wake = 7 | <= 16 clocks | {wake_ready@typ} | {wake_ready@slow} | {wake_ready@fast} | wakeup |
| ones-density, 256 cycles after READY, 0.2 V DC | 0.74 to 0.76 | {wake_density@typ} | {wake_density@slow} | {wake_density@fast} | wakeup |
| density against the model, same cycles | <= 0.02 | {model_agreement@typ} | {model_agreement@slow} | {model_agreement@fast} | wakeup, transistors and model |
| active power, both supplies | < 40 uW | {active_power@typ} uW | ({wake_power@slow}) | ({wake_power@fast}) | wakeup (the row is judged at typical) |
| power-down current, analog supply, 70 C | < 0.5 uA | {powerdown_current@typ} uA | {powerdown_current@slow} uA | {powerdown_current@fast} uA | schematic, powerdown |
| SNDR on the model, 0.2 V sine | >= 62 dB | {model_sndr@typ} dB | {model_sndr@slow} dB | {model_sndr@fast} dB | model bench, parameters from the block decks of the same corner |
| stretch: SNDR on the model | >= 68 dB | {model_sndr_stretch@typ} dB | {model_sndr_stretch@slow} dB | {model_sndr_stretch@fast} dB | model bench (printed, gates nothing) |
| stretch: in-band input noise, estimate from .noise | < 30 uV | {inband_noise_stretch@typ} uV | {inband_noise_stretch@slow} uV | {inband_noise_stretch@fast} uV | model bench (printed, gates nothing) |
| SNDR on transistors, 0.2 V sine | >= 62 dB | not measured | | | loop_tt runs outside CI (`make loop`); on this design it stopped at clock 1011 of 2125, listed in signoff/pending |
| sequencer bench failures | 0 | {seq_bench@typ} | | | seq_bench, Icarus, RTL and synthesised cells |
| sequencer outputs unknown after reset | 0 | {seq_reset@typ} | | | seq_reset, Icarus |
| sequencer routing, antenna and DRC violations | 0 | {seq_route@typ} | | | seq_flow, stock OpenROAD flow |
| sequencer worst slack, slow and fast, 5 % derate | >= 0 ns | {seq_slack@typ} ns | | | seq_flow, kit Liberty 1.08 V 125 C and 1.32 V -40 C |

The drawn int1, in its own configuration (signoff/sumwake_int1.toml, kind
analog), from the same CI run:

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | {INT1_DRC} |
| LVS | {INT1_LVS} |
| int1 charge-transfer error on the extraction | {i1:int1_charge_transfer_error@typ} %, {i1:int1_charge_transfer_error@slow} %, {i1:int1_charge_transfer_error@fast} % (typical, slow, fast) |
| coupling from Cs1's driven plate a to b, x, inn and ci | {i1:int1_driven_plate_coupling@typ} fF against 0.25 fF (listed: a to b is the units' own plate fringe and a ratio trim, both matched on Ci1) |
| coupling from b, x and inn to out | {i1:int1_output_coupling@typ} fF against 1 fF |
| LU.b and wide-line spacing, own check | {i1:int1_lu_b@typ} and {i1:int1_wide_space@typ} violations |
| planted faults | {INT1_FAULTS} |

Block figures held by the project's own rows, same run (schematic):

| Figure | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| op-amp 1 open-loop gain | >= 80 dB | {opamp1_gain@typ} dB | {opamp1_gain@slow} dB | {opamp1_gain@fast} dB | opamp_open |
| op-amp 1 stack, smallest Vds - Vdsat | >= 50 mV | {opamp1_saturation@typ} mV | {opamp1_saturation@slow} mV | {opamp1_saturation@fast} mV | opamp_open |
| op-amp 1 start after pd release | < 10 us | {opamp1_start@typ} us | {opamp1_start@slow} us | {opamp1_start@fast} us | opamp_start |
| ib1 | 0.6 to 1.6 uA | {bias_current@typ} uA | {bias_current@slow} uA | {bias_current@fast} uA | bias_start |
| non-overlap gap | >= 1 ns | {clock_nonoverlap@typ} ns | {clock_nonoverlap@slow} ns | {clock_nonoverlap@fast} ns | clkgen_phases |
| p1a ahead of p1 | >= 1 ns | {clock_advance_p1@typ} ns | {clock_advance_p1@slow} ns | {clock_advance_p1@fast} ns | clkgen_phases |
| hold off to p2 on | >= 1 ns | {clock_hold_before_p2@typ} ns | {clock_hold_before_p2@slow} ns | {clock_hold_before_p2@fast} ns | clkgen_phases |
| p1 off to hold off | >= 15 ns | {clock_p1_before_hold@typ} ns | {clock_p1_before_hold@slow} ns | {clock_p1_before_hold@fast} ns | clkgen_phases |
| comparator delay at 1 mV | < 200 ns | {comparator_delay@typ} ns | {comparator_delay@slow} ns | {comparator_delay@fast} ns | comp_decide |
| strobes left undecided, 256 cycles | 0 | {wake_undecided@typ} | {wake_undecided@slow} | {wake_undecided@fast} | wakeup |
| decisions against the sign of v2 | 0 | {wake_wrong@typ} | {wake_wrong@slow} | {wake_wrong@fast} | wakeup |
| ready after each of four releases, wake = 5 | 8 clocks | {mode_ready_first@typ} | {mode_ready_first@slow} | {mode_ready_first@fast} | wake_modes |
| pd to every switch open | < 500 ns | {mode_pd_open@typ} ns | {mode_pd_open@slow} ns | {mode_pd_open@fast} ns | wake_modes |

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

{RUNTIMES}

The open rows and the parts not built yet are listed in `signoff/pending`,
which the CI run prints. The datasheet (doc/datasheet.rst) gives the pins,
the operation and the wake-up timing.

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
