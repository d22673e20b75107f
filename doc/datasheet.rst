sumwake datasheet
=================

sumwake is a second-order, 1-bit switched-capacitor delta-sigma modulator
macro for the ECG and EEG channel of a wearable patch chip, in IHP SG13G2.
It runs from 1.2 V (1.08 to 1.32 V, 0 to 70 C) and samples at 64 kHz with an
oversampling ratio of 64, so its signal band is 500 Hz. Both integrators are
Nagaraj's parasitic-insensitive integrator, whose auxiliary capacitor C3
stores the op-amp's input error in one phase and subtracts it in the next.
The macro draws only leakage in power-down. After release, its sequencer
holds the integrators in reset for a number of clocks set by pins and then
raises ready.

Block diagram
-------------

::

   vin -->[ int1: Cs1 merged DAC, C3, Ci1 ]--v1-->[ int2: Cs2, Cd2, C3, Ci2 ]--v2-->[ comp + SR ]--+--> y
                ^ vrefp/vrefn by y                   ^ vrefp/vrefn by y                         |
                +----------------[ dac select: p2 & y, p2 & !y ]<-----------------------------+
   clk -->[ clkgen: p1 p1a p2 p2a, hold, strobe; runs while run ]
   pd  -->[ bias: beta multiplier, rppd, start-up, pd ]--ib1, ib2--> op-amps
   clk, pd, wake[2:0] -->[ seq: run, rst, ready ]--> ready

Every analog signal is referred to vcm = avdd/2. The references are
vcm +/- 0.4 V, so full scale is +/-0.4 V about vcm.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd
     - supply
     - analog
     - Analog supply, 1.2 V (1.08 to 1.32 V)
   * - dvdd
     - supply
     - digital
     - Supply of the sequencer's standard cells, at avdd in every bench
   * - vss
     - supply
     - both
     - Ground of both supplies
   * - vin
     - in
     - avdd
     - Input, vcm +/- 0.4 V full scale
   * - vcm
     - in
     - avdd
     - Common mode, avdd/2, from outside
   * - vrefp
     - in
     - avdd
     - Upper reference, vcm + 0.4 V, from outside
   * - vrefn
     - in
     - avdd
     - Lower reference, vcm - 0.4 V, from outside
   * - clk
     - in
     - dvdd
     - Sampling clock, 64 kHz, 50 % duty cycle. Phase 1 while high
   * - pd
     - in
     - dvdd
     - Power-down, active high. Must be high at power-up until avdd and dvdd
       are valid
   * - wake[2:0]
     - in
     - dvdd
     - Reset length after release, wake + 1 clocks
   * - y
     - out
     - avdd
     - Bit stream, stable from 1 us after the rising clk edge to the next
       rising edge, so it can be taken on the falling edge
   * - ready
     - out
     - dvdd
     - High once the integrators have left reset after a release

The benches of the whole macro (powerdown, wakeup, wake_modes and loop_tt)
drive and load the pins as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Bench drive or load
   * - vcm, vrefp, vrefn
     - Buffer through 200 Ohm, 100 pF at the pin
   * - vin
     - Source through 1 kOhm
   * - clk
     - Kit buffer (sg13g2_buf_4) over 20 fF of wiring, in the whole-loop
       decks. powerdown drives it through 5 ns edges
   * - pd, wake[2:0]
     - Through 1 kOhm from dvdd or the source
   * - y, ready
     - 50 fF each

Operation
---------

Normal conversion
~~~~~~~~~~~~~~~~~

The clock generator makes two non-overlapping phases from clk out of gate
delays, each with an advanced copy (p1a, p2a) that opens the switches on the
virtual-ground side first, so the injected charge does not depend on the
signal. It also makes the hold gate, which keeps each Ci on its op-amp's
input whenever phase 2 is off, gaps included, so the op-amp loop is never
open. Each edge waits for the state it needs. hold falls only after a
settling delay from p1 and before p2 rises, and it rises only once p2a and
p2 are low, so Ci's two switches never overlap and C3 is never shorted. The
strobe rises after hold has closed Ci2 onto op-amp 2's input and shortly
before p1, so the comparator decides on v2 as held at the end of phase 2,
before phase 1 disturbs it.

.. list-table::
   :header-rows: 1
   :widths: 12 32 32 24

   * - Phase
     - int1
     - int2
     - Comparator
   * - 1 (clk high)
     - Cs1 samples vin. Ci1 holds v1 across the op-amp, and C3 stores the
       op-amp's input error (offset and v1/A).
     - Cs2 samples v1 and Cd2 samples vcm. v2 is held as in int1.
     - Decides on v2 just before the phase starts. The SR latch holds y for
       the whole cycle.
   * - 2 (clk low)
     - Cs1's input plate goes to vrefp (y = 1) or vrefn (y = 0), and its
       charge moves onto Ci1. C3 sits between the summing node and the
       op-amp input.
     - Cs2 goes to vcm and Cd2 to the reference chosen by y. Both discharge
       into the summing node.
     - Reset.

The DAC is merged into the integrators' inputs. Its selects are
dp = p2 and y, dn = p2 and not y, so a reference reaches Cs1 and Cd2 only in
phase 2, and y changes only while both selects are low.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Capacitor (100 fF cap_cmim units)
     - int1
     - int2
   * - Sampling, Cs
     - 0.5 pF
     - 0.2 pF
   * - DAC, Cd
     - merged into Cs1
     - 0.1 pF
   * - Integrating, Ci
     - 2.0 pF
     - 0.4 pF
   * - Auxiliary, C3
     - 0.5 pF
     - 0.2 pF

With voltages in units of 0.4 V about vcm and y = +/-1, the loop is

.. math::

   v_1[n+1] = v_1[n] + b_1 (u[n] - y[n])

   v_2[n+1] = v_2[n] + b_2 (v_1[n] - a_2 y[n]), \quad y[n] = \mathrm{sign}(v_2[n])

with b1 = Cs1/Ci1 = 1/4, b2 = Cs2/Ci2 = 1/2 and b2 a2 = Cd2/Ci2 = 1/4. Because
a2 = 2 b1, the noise transfer function is (1 - z^-1)^2. The ones-density of y
is (1 + (vin - vcm)/0.4 V)/2, which is 0.75 at vin = vcm + 0.2 V.

Power-down
~~~~~~~~~~

pd clears every flop of the sequencer asynchronously, so ready, run and rst
fall at once, with or without a clock. The clock generator runs only while
run is high, so every phase, the hold gate and both DAC selects turn off,
and the reset switches open. The bias block takes pd directly and turns
off, and each op-amp pulls its output to vss, so the next stage sees no
floating gate. The analog supply then draws leakage only.

Entered during a conversion, the op-amp clamp takes v1 to vss while Ci1
still holds its charge, so Ci1's plate ci is pushed below vss, by 106, 98
and 75 mV at slow, typical and fast after 20 clocks at 0.35 V input
(powerdown_entry, the deck of commit ca2b375). The NMOS
switches on ci see at most that much gate drive, and the analog supply
current 37.5 to 100 us after pd is 0.0013, 0.0076 and 0.135 uA, inside the
power-down bound.

Wake-up
~~~~~~~

The bias starts as soon as pd falls, while the release passes the
sequencer's two-flop synchroniser. On the second rising clk edge
after release, run rises and the reset switches across Ci1 and Ci2 close,
so the first phase is whole and falls inside reset, and the bias has had a
full clock period to settle. After wake + 1 more edges the reset switches
open and ready rises on that edge. Ready therefore rises wake + 3 rising
edges after release, 10 edges at wake = 7. A pd pulse of any length, with or
without a clock, restarts the whole sequence.

When ready rises, the bias and both op-amps are up. At ready's edge v1 and
v2 lie within a few millivolts of vcm, inside the kicks of that clock edge.
Once the kicks have passed they sit within a fraction of a millivolt of
vcm, and the analog supply already draws its settled current (block figures
below).

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 16 8 8 8 8 52

   * - State
     - armed
     - run
     - rst
     - ready
     - Left
   * - Power-down
     - 0
     - 0
     - 0
     - 0
     - On the first rising clk edge with pd low
   * - Armed
     - 1
     - 0
     - 0
     - 0
     - On the next rising edge
   * - Reset
     - 1
     - 1
     - 1
     - 0
     - After wake + 1 rising edges
   * - Ready
     - 1
     - 1
     - 0
     - 1
     - When pd rises (asynchronous, from every state)

The plot shows a release at 0.2 V DC input with wake = 7. In power-down v1
and v2 sit at vss. After release both outputs rise until the reset
switches close on the second edge, and they then stay at vcm through the
reset, apart from spikes at the phase edges. Conversion starts when ready
rises.

.. figure:: plots/wakeup.png
   :alt: clk, pd, ready, y, v1 and v2 around power-down release

   Wake-up from power-down at 0.2 V DC input, wake = 7, from the wakeup.dat
   of a wakeup bench run at typ_1p20V_27C at commit 8f1b020, with int1 from
   its extraction. Dashed lines mark the release and ready. Made with
   ``make wakeup-plot WAKEUP_DAT=RUN/spec/wakeup/typ_1p20V_27C/wakeup.dat``.

Results
-------

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs
passives) and fast (ff, 1.32 V, 70 C, bcs passives). Each figure names its
source, which is the model (the real-number model with parameters from the
block decks of the same corner), the schematic (transistor level, with
junction areas and estimated wire loads) or the extracted layout.

The figures come from the clean-clone CI run of commit 544fd92 (``signoff
run signoff/sumwake.toml``), except those marked as single runs, which come
from ``signoff sim signoff/sumwake.toml BENCH`` at every corner on commit
91fa9e6, with int1 from its extraction. That commit repairs the two items on
which the CI run failed, int1_offset's start and the model's threshold
search (README, Results). The clean-clone CI run of commit 6d69db5, on the
same circuit, gave the same worst figure and spread over corners for every
row of signoff/sumwake.toml that ran. In signoff/sumwake.toml int1 is simulated from its extraction wherever
a bench holds it.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 32

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - Source and run
   * - int1 charge-transfer error, extracted
     - < 0.2 %
     - 0.0144 %
     - 0.0174 %
     - 0.0121 %
     - extracted layout, int1_step
   * - Op-amp 1 phase margin, worst of phase 1, phase 2 and reset
     - > 60 deg
     - 66.0 deg
     - 66.6 deg
     - 63.6 deg
     - extracted layout, int1_loop, loop broken inside the extraction, bias from sumwake_bias
   * - Op-amp 2 phase margin, worst state
     - > 60 deg
     - 79.7 deg
     - 78.1 deg
     - 78.9 deg
     - schematic, int2_loop, bias from sumwake_bias
   * - int1 offset, mean -/+ 3 sigma, 30 samples
     - within +/-2 mV
     - -0.0808 to 0.313 mV
     - -0.0819 to 0.240 mV
     - -0.893 to -0.370 mV
     - extracted layout, int1_offset (single runs at commit 91fa9e6)
   * - Bias start-up, release and supply ramp
     - < 10 us
     - 0.159 us
     - 0.177 us
     - 0.153 us
     - schematic, bias_start
   * - Ready after release, wake = 7
     - <= 16 clocks
     - 10 clocks
     - 10 clocks
     - 10 clocks
     - schematic with int1 extracted, wakeup
   * - Ones-density, 256 cycles after ready, 0.2 V DC
     - 0.74 to 0.76
     - 0.750
     - 0.750
     - 0.746
     - schematic with int1 extracted, wakeup
   * - Ones-density against the model, same cycles
     - <= 0.02
     - 0.0039
     - 0.0039
     - 0.0000
     - schematic with int1 extracted, and model, wakeup
   * - SNDR on transistors, 0.2 V sine at 218.75 Hz
     - >= 62 dB
     - not measured
     - not run
     - not run
     - schematic with int1 extracted, loop_tt by ``make loop`` (typical only)
   * - Active power, both supplies
     - < 40 uW
     - 14.9 uW
     - 9.75 uW (not judged)
     - 23.5 uW (not judged)
     - schematic with int1 extracted, wakeup (the row is judged at typical)
   * - Power-down current, analog supply, 70 C
     - < 0.5 uA
     - 0.0391 uA
     - 0.0126 uA
     - 0.145 uA
     - schematic, powerdown
   * - SNDR on the model, 0.2 V sine at 195.3 Hz, worst of four records
     - >= 62 dB (stretch 68 dB)
     - 66.8 dB
     - 67.9 dB
     - 65.7 dB
     - model, model bench (single runs at commit 91fa9e6)
   * - In-band input noise, estimated from .noise
     - stretch < 30 uV
     - 37.9 uV
     - 32.3 uV
     - 44.8 uV
     - model, model bench (single runs at commit 91fa9e6)

The model figures come from the model bench, on the block decks of each
corner with int1 from its extraction. The noise is an estimate from
.noise of both integrators in both phase states, because ngspice has no
periodic noise analysis and its devices are silent in transient.

Block figures
~~~~~~~~~~~~~

These rows are the project's own and hold the block figures that the rows
above rest on.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 10 10 26

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - Source and run
   * - Op-amp 1 open-loop gain
     - >= 80 dB
     - 83.1 dB
     - 84.8 dB
     - 80.2 dB
     - schematic, opamp_open
   * - Op-amp 1 stack, smallest Vds - Vdsat
     - >= 50 mV
     - 74.9 mV
     - 64.9 mV
     - 96.0 mV
     - schematic, opamp_open
   * - Op-amp 1 start after release, as a follower
     - < 10 us
     - 1.15 us
     - 1.85 us
     - 0.686 us
     - schematic, opamp_start
   * - ib1
     - 0.6 to 1.6 uA
     - 1.00 uA
     - 0.744 uA
     - 1.40 uA
     - schematic, bias_start
   * - Non-overlap gap
     - >= 1 ns
     - 3.90 ns
     - 6.30 ns
     - 2.80 ns
     - schematic, clkgen_phases, with 100 fF on each phase net
   * - p1a ahead of p1, p2a ahead of p2
     - >= 1 ns
     - 2.35 ns
     - 3.80 ns
     - 1.66 ns
     - schematic, clkgen_phases, with 100 fF on each phase net
   * - hold off to p2 on, p2 off to hold on
     - >= 1 ns
     - 1.60 ns
     - 2.50 ns
     - 1.30 ns
     - schematic, clkgen_phases, with 100 fF on each phase net
   * - p1 off to hold off
     - >= 15 ns
     - 23.8 ns
     - 28.0 ns
     - 24.2 ns
     - schematic, clkgen_phases, with 100 fF on each phase net
   * - Strobe after hold
     - >= 0 ns
     - 3.32 ns
     - 5.65 ns
     - 2.25 ns
     - schematic, clkgen_phases, with 100 fF on each phase net
   * - Strobe ahead of p1
     - >= 0 ns
     - 0.64 ns
     - 0.94 ns
     - 0.47 ns
     - schematic, clkgen_phases, with 100 fF on each phase net
   * - Every phase off while run is low
     - all
     - yes
     - yes
     - yes
     - schematic, clkgen_phases
   * - Comparator decision at +/-1 mV
     - right
     - yes
     - yes
     - yes
     - schematic, comp_decide
   * - Comparator delay at 1 mV
     - < 200 ns
     - 2.60 ns
     - 4.04 ns
     - 2.12 ns
     - schematic, comp_decide
   * - Comparator offset with kickback, 3 sigma of 30 samples
     - within +/-90 mV
     - -46.5 to 59.1 mV
     - not run
     - not run
     - schematic, comp_offset (typical only)
   * - Comparator threshold in int2's load, the model's
     - printed
     - -0.771 mV
     - -0.621 mV
     - -0.662 mV
     - schematic, model bench (single runs at commit 91fa9e6)
   * - DAC selects follow p2 and y
     - right
     - yes
     - yes
     - yes
     - schematic, dac_select
   * - Undecided strobes, 256 cycles after ready
     - 0
     - 0
     - 0
     - 0
     - schematic with int1 extracted, wakeup
   * - Decisions against the sign of v2 (beyond 10 mV)
     - 0
     - 0
     - 0
     - 0
     - schematic with int1 extracted, wakeup
   * - v1 and v2 from vcm, 1 us after ready
     - <= 5 mV
     - 0.012, 0.17 mV
     - 0.014, 0.024 mV
     - 0.0024, 0.47 mV
     - schematic with int1 extracted, wakeup
   * - v1 and v2 from vcm at ready's edge
     - <= 5 mV
     - 1.06, 3.80 mV
     - 0.87, 3.64 mV
     - 1.29, 2.48 mV
     - schematic with int1 extracted, wakeup
   * - Analog supply current, clock period after ready, from its average over the last 64 clocks
     - within 10 %
     - 2.33 %
     - 2.61 %
     - 0.069 %
     - schematic with int1 extracted, wakeup
   * - Room from the settled swing to the swing limit, v1 and v2
     - >= 0 mV
     - 293, 412 mV
     - 243, 358 mV
     - 318, 439 mV
     - schematic with int1 extracted, wakeup
   * - Releases seen (power-up, pd mid-conversion, 8 us pulse, stopped clock)
     - 4
     - 4
     - 4
     - 4
     - schematic with int1 extracted, wake_modes
   * - Ready after each release, wake = 5
     - 8 clocks
     - 8 clocks
     - 8 clocks
     - 8 clocks
     - schematic with int1 extracted, wake_modes
   * - Reset after each release, wake = 5
     - 6 clocks
     - 6 clocks
     - 6 clocks
     - 6 clocks
     - schematic with int1 extracted, wake_modes
   * - pd to ready low
     - < 50 ns
     - 2.82 ns
     - 3.21 ns
     - 2.73 ns
     - schematic with int1 extracted, wake_modes
   * - pd to every switch open
     - < 500 ns
     - 5.10 ns
     - 7.07 ns
     - 4.23 ns
     - schematic with int1 extracted, wake_modes
   * - Power-down current after 20 clocks of conversion, 70 C
     - < 0.5 uA
     - 0.0083 uA
     - 0.0014 uA
     - 0.142 uA
     - schematic with int1 extracted, powerdown_entry
   * - Ready after release, RTL in d_cosim, wake = 7
     - 10 clocks
     - 10 clocks
     - not run
     - not run
     - RTL, seq_cosim (typical only)
   * - pd restarts the sequence, RTL in d_cosim
     - all
     - yes
     - not run
     - not run
     - RTL, seq_cosim (typical only)
   * - Ready after release, sequencer's cells on transistors, wake = 7
     - 10 clocks
     - 10 clocks
     - not run
     - not run
     - schematic, seq_cells (typical only)

In the macro's own load the spacings are shorter: the p1a and p2a advance
fails its 1 ns row at typical and fast, and the hold-to-p2 spacing at fast.

Sequencer logic
~~~~~~~~~~~~~~~

The sequencer's logic rows run without process corners, because its
benches run in Icarus and its flow times its own slow and fast corners from
the kit's Liberty files.

.. list-table::
   :header-rows: 1
   :widths: 40 12 18 30

   * - Row
     - Limit
     - Figure
     - Source and run
   * - Failures of the self-checking bench
     - 0
     - 0
     - RTL and synthesised netlist, seq_bench
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL and synthesised netlist, seq_reset
   * - Routing, antenna and DRC violations, stock OpenROAD flow
     - 0
     - 0
     - routed block, seq_flow
   * - Worst slack, slow and fast, 5 % derate
     - >= 0 ns
     - 0.0918 ns
     - routed block, seq_flow

Unmet and open rows
-------------------

These items stand in the pending list (signoff/pending), and the CI run
prints them as open.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Status and best figure
   * - SNDR on transistors
     - Not measured. The 2125-clock record costs about 11 s of CPU a clock
       at trtol 1, about six and a half hours of one core, more than CI
       allows, so ``make loop`` runs it outside CI in segments restarted
       where the solver stops. It has not yet run to its end on this
       design (design note "The whole-loop record stops on the solver").
   * - Decision counts in loop_tt
     - Printed by loop_tt, which runs outside CI. wakeup holds the same
       counts at every corner.
   * - Stretch: in-band noise and SNDR on the model
     - Missed at every corner (table above). Op-amp 1's noise, sampled onto
       C3 and onto Ci1, is the larger part. Of three recorded attempts on
       the schematic int1, the best (a larger Cc and output load, the first
       stage at twice its width and current, and Cs1, Ci1 and C3 at twice
       their units) gives 19.0 to 24.8 uV and 68.1 to 68.9 dB for 1.3 uW
       more at typical. It waits on a cell of its own for op-amp 1 and on
       int1's layout and extraction (design note "In-band noise over the
       stretch row").
   * - Comparator decisions at reltol 1e-4
     - A decision within about 0.5 mV of the threshold can be set by the
       solver's error at reltol 1e-4, at which comp_decide and the
       whole-loop decks run.
   * - Op-amp 1 gain at a crossing
     - 79.2 dB at ff 1.08 V 70 C against its own 80 dB row (doc/crossings.rst).
   * - Op-amp 1 loop bandwidth at slow
     - 1.41 MHz in phase 2 on the schematic int1, below the 1.5 to 3 MHz of
       the settling budget. The charge-transfer error there is far inside
       its row.
   * - CI budget
     - CI exceeds the 150 core-minutes that a 2-core machine allows within
       120 minutes (run times in the README).
   * - Density rules of the sequencer's block
     - 13 global density and fill coverage rules of the stock flow's minimal
       deck stay open on a block this sparse. They hold over the chip after
       its fill.
   * - Simulation method
     - The whole-loop decks run at trtol 1, because xtrtol 7 misses the
       accuracy bound. A restarted segment's v2 drifts a few uV from the
       continuous run. No input case of ``make loop-inputs`` has restarted
       yet. Schematic runs of int1 carry no wire loads. Whether the noise
       estimate should hold the model's induced gate noise is not settled.

Plots
-----

.. figure:: plots/model_spectrum.png
   :alt: Output spectrum of the real-number model at typical

   Output spectrum of the model at typical, 0.2 V sine at 195.3 Hz, 8192
   samples with a Hann window. The script runs the model again on the
   parameters of a model bench run and checks that it gives the bench's
   figure for its first record (seed 1, phase 0). Made with ``make
   model-spectrum`` (the model bench at typical, then the plot), here with
   MODEL_RUN set to a model bench run at typical on the working tree that
   became commit 544fd92, with int1 from its extraction. That record gives 68.65 dB, and the bench's
   sndr_db, the worst of its four records, is 66.21 dB.

.. figure:: plots/model_sweep.png
   :alt: Model SNDR against input level at each corner

   SNDR of the model against input level, -80 to 0 dBFS, at each corner's
   parameters. The figures are tabulated in model_sweep.txt beside the
   plot. Made by benches/model_sweep.tcl, the script of ``make sweep``, on
   model bench runs at each corner at commit 9d7cce1, with int1 from its
   extraction. The SNDR peaks at 67.4 to 68.9 dB at -5 dBFS and falls at
   0 dBFS, where the loop overloads.

.. figure:: plots/int1_layout.png
   :alt: Layout of the first integrator

   Layout of the first integrator (int1), as drawn by its Magic Tcl script
   (``make layout-plot``).
