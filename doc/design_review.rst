Design review
=============

The plan was reviewed before design work by reviewers who had taken no part in
it and were given only the requirements and the plan. They worked concrete
cases through it by hand (headroom, range, stability and start-up at the worst
corner, the sequencer's sequences, the CPU time of the longest run) and
reported only faults they could show. A second review of the plan added case
S1. The table keeps each failing case, the fix taken into the plan, and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The sequencer saw pd only through its release synchroniser while the
       clocks and the bias took the raw pin. A pd rise just after a clock edge
       froze y with ready still high for two or three samples, and a short pd
       pulse, or pd with the clock stopped, never reached the sequencer, so the
       reset after release was skipped.
     - serious
     - pd clears every sequencer flop asynchronously. The clock generator runs
       on the sequencer's run output, which rises with the integrator reset on
       the second edge after release. Only the bias takes the raw pin. ready
       comes at most wake + 3 periods after release.
     - wakeup (normal release); wake_modes on the whole macro at every
       corner (pd raised mid-conversion, an 8 us pd pulse, pd with the clock
       stopped, wake = 5); seq_cells and seq_cosim (the same sequences on the
       sequencer alone).
   * - R2
     - loop_tt with the sequencer's standard cells on transistors, about
       4,200 clocks, was estimated at 30 to 100 minutes on one core.
     - serious
     - loop_tt runs the sequencer's RTL through d_cosim behind the kit's
       buffer cells and saves only clk, ready, y and the integrator outputs.
       Its record length follows a timed 64-clock run. Active power is taken
       from the wakeup deck, which keeps the sequencer's cells.
     - The 64-clock timing and the CPU time of each bench, in the README's
       results.
   * - R3
     - Three virtual-ground switches of 0.5 um\ :sup:`2` each inject charge of
       one sign at the phase ends, about 3 mV referred to vin through
       Cs1 = 0.5 pF, beyond the 2 mV offset row before any mismatch.
     - serious
     - Charge injection is budgeted at 0.5 mV referred to vin in total. The
       virtual-ground switches are kept at W L <= 0.15 um\ :sup:`2` where
       their on-resistance allows, and the wide loop switches get half-size
       dummies.
     - int1_offset, 30 mismatch samples at each corner (mean and 3 sigma).
   * - R4
     - 100 kOhm allowed for each of the two switches inside op-amp 1's loop
       adds about 16 degrees of lag at the 1.9 MHz crossover, so the margin
       falls to about 64 degrees against the 65 degree target.
     - minor
     - The loop switches are held to 20 kOhm, and the phase-margin benches
       keep the real switches in place.
     - int1_loop and int2_loop, both phase states, every corner.
   * - R5
     - At a 1 MHz unity-gain frequency with a large input pair (0.3 pF), the
       phase-2 feedback factor is 0.46 and settling to 0.01 % takes 3.5 us
       against the 3 us allowed.
     - minor
     - The unity-gain floor is raised to 1.5 MHz.
     - int1_step at slow_1p08V_0C (the charge-transfer error includes
       settling).
   * - R6
     - The settling budget did not add up: 200 ns for each switch, two
       switches in Cs1's path, op-amp settling and slewing came to about
       4.5 us against a 3 us line.
     - minor
     - One whole-phase budget of 5 us of the 7.5 us phase at 1.08 V, slow,
       0 C, with 100 ns for each switch.
     - int1_step at slow_1p08V_0C.
   * - R7
     - The second integrator's noise referred to the input is about 4.7 uV,
       not 2 uV.
     - minor
     - The noise budget was corrected to 24 uV rms in total against the
       30 uV stretch row.
     - The model bench (noise_uv from .noise at each corner), not built yet
       and listed in signoff/pending.
   * - S1
     - The only configuration is of kind models, which judges schematics.
       Once int1 is drawn, an LVS mismatch or 2 fF of wiring across Cs1
       (0.4 % of 0.5 pF) would leave int1_step and int1_loop passing on the
       schematic, and the two rows the specification states as extracted
       would be signed off without a layout.
     - serious
     - Drawn int1 gets a configuration of its own, of kind analog, in which
       DRC, LVS and the extracted netlist are judged and the charge-transfer
       and op-amp 1 phase-margin rows are run on the extraction. Until it
       runs, both rows stay open in signoff/pending as rows of the extracted
       layout, whatever the schematic gives.
     - Not built yet: the layout of int1 and its configuration are listed in
       signoff/pending.
   * - S2
     - Found in the first whole-loop simulation, not by the review: with Ci
       switched to inn only in phase 1 and to the summing node only in
       phase 2, the op-amp had no feedback during the non-overlap gaps, and
       both integrators jumped at every phase change.
     - serious
     - Ci is held on inn by hold = NOR(p2, pd) whenever phase 2 is off, so
       the loop never opens; the switch stays open in power-down. This
       changes the timing table of the plan for int1 and int2.
     - loop_tt and wakeup (integrator peaks and the bit stream); int1_step
       for the charge-transfer cost of the change.
   * - S3
     - Found in simulation: a strobe 80 ns after p1 sampled int2 during its
       reconfiguration, and a strobe on the clock edge changed y while the
       DAC selects (p2 and y) were still high.
     - serious
     - The strobe rises with p1, after p2 has fallen and int2 has settled
       in its phase-1 loop, and falls with the clock.
     - loop_tt and wakeup (wake_density at 0.2 V DC).
   * - R8
     - The wakeup deck costs about 4 s of CPU a clock at typical, most of its
       time points at the taps of the clock generator's RC delay chains, so
       the 2048-sample loop_tt record cannot run in CI.
     - serious
     - Open. A second generator from gate delays, with hold made inside it,
       passes clkgen_phases and int1_step at every corner and cut wakeup to
       about 390 time points a clock at typical, but its wakeup runs stopped
       with 'timestep too small' at fast and slow. reltol 1e-3 stopped every
       corner at a falling clock edge (doc/notes, clock generator from gate
       delays).
     - loop_sndr_transistors, listed in signoff/pending.
   * - R8a
     - With a short advance, a hold gate in the integrators takes about as
       long as the advance of p2a over p2, so Ci's two switches overlap and
       short C3; one gate delay of overlap raised the charge-transfer error
       from 0.13 % to 0.31 %.
     - serious
     - Open, with R8: hold is to be made in the clock generator, and p2
       started only once hold has fallen. Both cuts from gate delays did so.
     - clkgen_phases (time from hold off to p2 on), once the new generator
       lands.
   * - R8b
     - The ones-density over 256 cycles cannot show a few wrong decisions,
       because the loop corrects them.
     - minor
     - wakeup and loop_tt count strobes after which y is more than 10 % from
       a rail 1 us later, and decisions against the sign of v2 - vcm more
       than 10 mV from vcm (the comparator's in-loop offset is about +7 mV).
     - wakeup at every corner (project rows wake_undecided and wake_wrong).
   * - R9
     - int1_step gives 0.196 % at fast against the 0.2 % row on the
       schematic, before extraction adds capacitance on inn and across Cs1.
     - serious
     - Open: op-amp 1 gain of at least 70 dB without more capacitance on
       inn, for at most 0.1 % on the schematic.
     - int1_step at every corner. At reltol 1e-5, which the deck now sets
       because 1e-4 misread the error at fast by 0.05 %, it gives 0.161,
       0.177 and 0.147 %.
   * - R9a
     - A cascoded first stage at slow, 1.08 V, 0 C leaves the input device
       and its cascode about 0.25 V to share.
     - serious
     - Open, with R9: room first (mirror in weak inversion), cascode biased
       from a replica of the tail.
     - opamp_open, once it prints Vds less Vdsat of the stacked devices.
   * - R10
     - sumwake_comp is a StrongARM-type latch, not the Lewis-Gray comparator
       of the specification.
     - minor
     - Open, listed in signoff/pending. A Lewis-Gray cut passes comp_decide
       at every corner, but the whole loop on it stopped at clock 53 (doc/notes,
       Lewis-Gray comparator, first cut).
     - comp_decide at every corner.
   * - R11
     - int1_loop and int2_loop copy the integrators' devices around a
       separate op-amp, so they cannot follow a change to the cell or run on
       the drawn int1.
     - minor
     - Open, listed in signoff/pending (loop_bench_copies).
     - int1_loop and int2_loop on the copies.
   * - R12
     - The integrator peaks printed by wakeup include the spikes at the
       phase edges.
     - minor
     - wakeup and loop_tt also print the peaks at the end of each phase
       (v1_settled_mv, v2_settled_mv), which the 0.30 V swing budget holds.
     - wakeup at every corner.
   * - R13
     - CI takes more than 150 core-minutes, so it would not end within
       120 minutes on a 2-core machine.
     - serious
     - Open, listed in signoff/pending (ci_budget). wakeup has a 60-minute
       limit, twice its slowest corner's 30 minutes of CPU in the CI run. int1_offset
       runs two clocks after one reset clock (about 21 s a sample), and every
       block bench has a limit of at least 1.5 times its measured CPU.
     - The CI run's times in the README.
   * - R14
     - The whole-loop decks reach their operating point only through
       ngspice's transient fallback, so a latch or a floating plate may start
       unsettled.
     - minor
     - Open. The CI run notes it on wake_modes; stated starts for the nodes
       that float in power-down wait for the new comparator.
     - The signoff notes of the CI run.
   * - R15
     - sumwake_opamp's input-pair comment gives other sizes than the device.
     - minor
     - Open, with the op-amp's rework for R9.
     - None.
   * - R16
     - One array of Cs1, Ci1 and C3 couples Cs1's driven plate and C3 to the
       summing-node nets and to out, which lands on the charge-transfer
       error.
     - serious
     - Open, with the layout of int1: C3 apart in a grounded ring, Cs1 units
       beside Ci1 units or grounded dummies only.
     - The extracted coupling, once int1 is drawn (int1_layout in
       signoff/pending).
   * - R17
     - Whole-loop runs at other inputs stopped with 'timestep too small'
       after 107 to 335 clocks.
     - serious
     - Open. `make loop-inputs` runs the whole loop for 400 clocks at four
       more inputs at typical and slow, outside CI.
     - make loop-inputs, not yet run to its end.
