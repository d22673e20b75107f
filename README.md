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
areas and estimated wire loads) unless the row says otherwise. "run" names
the bench and corner that made it: `signoff sim signoff/sumwake.toml BENCH
--corner CORNER`.

RESULTS_TABLE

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
prints the SNDR and writes `doc/plots/loop_tt_spectrum.png`):

    make loop

The tests (the measurement code's tcltest cases, then `signoff run` on every
configuration in `signoff/`):

    make test

Both commands build what they need first (netlists from the xschem schematics,
the sequencer's synthesis and its Icarus build) and install the Debian
packages they call (Tcl, tcllib, gnuplot) where they are missing. The IHP
SG13G2 kit is expected under `PDK_ROOT` (default `/opt/pdk`).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: bias, op-amp, both integrators, comparator, clock generator, DAC select |
| spice/ | the hand-written top (sumwake.spice), the analog core and the d_cosim wrapper of the sequencer |
| rtl/ | the wake-up sequencer in SystemVerilog |
| scripts/ | the sequencer's Yosys script |
| benches/ | ngspice decks and the Tcl measurement code they call |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tcltest cases, their inputs in cases/, planted faults in faults/ |
| doc/ | design review, notes on design failures, plots |
