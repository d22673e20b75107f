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
     - int1_loop and int2_loop in phase 1, phase 2 and reset, every corner.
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
     - The model bench (noise_uv, an estimate from .noise, at each corner).
       The CI run at e56d897 gives 37.9, 32.3 and 44.8 uV at typical,
       slow and fast, over the budget and the stretch row (design note "In-band noise over the
       stretch row").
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
     - signoff/sumwake_int1.toml: DRC, LVS and int1_step on the extraction
       at every corner. int1_loop breaks op-amp 1's loop inside the
       extraction in signoff/sumwake.toml (R11).
   * - S2
     - Found in the first whole-loop simulation, not by the review: with Ci
       switched to inn only in phase 1 and to the summing node only in
       phase 2, the op-amp had no feedback during the non-overlap gaps, and
       both integrators jumped at every phase change.
     - serious
     - Ci is held on inn by hold whenever phase 2 is off, so the loop never
       opens; hold is low in power-down. This changes the timing table of
       the plan for int1 and int2. hold is now made in the clock generator
       (R8a).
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
     - The clock generator is built from gate delays, with two or three
       switching events at each clock edge. wakeup took 2.5 to 3.5 s of CPU
       a clock on it, but stopped at typical on the extracted int1 at
       chgtol 1e-13, and at the default chgtol that the decks now keep it
       takes about 6.8 s a clock. reltol 1e-3 was not kept, because every corner stopped
       at it. The 2125-clock loop_tt record needs about four hours of one
       core, so it runs outside CI by make loop, where it stopped at clock
       1011 at chgtol 1e-13, and loop_sndr_transistors stays listed.
     - clkgen_phases at every corner and crossing; wakeup at every corner;
       make loop.
   * - R8a
     - With a short advance, a hold gate in the integrators takes about as
       long as the advance of p2a over p2, so Ci's two switches overlap and
       short C3; one gate delay of overlap raised the charge-transfer error
       from 0.13 % to 0.31 %.
     - serious
     - hold is made in the clock generator. p2 starts only once hold has
       fallen, and hold rises only once p2 and p2a are low. hold falls 18 to
       34 ns after p1, so op-amp 1 settles the kick of int2's sampling
       switch first.
     - clkgen_phases, with 100 fF on each phase net: hold and p2 at least
       1.2 ns apart, p1 off to hold off at least 18.5 ns, at every corner
       and crossing.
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
     - Op-amp 1's first stage is cascoded, with nothing added on inn, for
       80.2 to 84.8 dB (CI run at e56d897). int1_step at reltol 1e-5 gives
       0.0092, 0.0228 and 0.0043 % on the schematic (single runs at
       3284c88) and 0.0147, 0.0176 and 0.0122 % on the extracted int1 (CI
       run).
     - int1_step at every corner; project row opamp1_gain (at least 80 dB,
       missed by 0.8 dB at the ff 1.08 V 70 C crossing).
   * - R9a
     - A cascoded first stage at slow, 1.08 V, 0 C leaves the input device
       and its cascode about 0.25 V to share.
     - serious
     - The mirror works in weak inversion (W 8u, L 1u), which lifts its
       drains. The cascode gate is a diode on the tail fed 0.25 uA from the
       bias, so it follows the input common mode. Every stacked device
       keeps at least 64.9 mV above Vdsat at the CI corners (CI run at
       e56d897) and 66.3 mV at the crossings (doc/crossings.rst).
     - opamp_open (project row opamp1_saturation, at least 50 mV) and the
       planted fault opamp_cascode_bias_grounded.
   * - R10
     - sumwake_comp is a StrongARM-type latch, not the Lewis-Gray comparator
       of the specification.
     - minor
     - sumwake_comp is now a Lewis-Gray comparator: triode input devices
       from the latch sources to vss with no tail, kickback taken back
       through gates on the inverted strobe, and the SR latch behind
       low-threshold inverters. wakeup ran through on it at every corner
       with every row met (design note "Lewis-Gray comparator").
     - comp_decide at every corner; comp_offset over 30 mismatch samples
       at typical (project row comparator_offset); wakeup at every corner.
   * - R11
     - int1_loop and int2_loop copy the integrators' devices around a
       separate op-amp, so they cannot follow a change to the cell or run on
       the drawn int1.
     - minor
     - A command bench copies the cell's own netlist (the extraction for
       int1), moves the gates on inn to a node of their own and breaks the
       loop there by Tian's method, with DC paths of 1 GOhm whose effect on
       the margin is printed (under 0.1 deg). At typical on the schematic
       phase 1 gives 83.1 deg against 84.5 on the copy; phase 2 gives 86.0
       against 92.5, because the input devices' gate capacitance now stays
       on the network side (a voltage-only ratio from the same runs gives
       92.7).
     - int1_loop and int2_loop at every corner and crossing.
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
     - Open, listed in signoff/pending (ci_budget): about 180 core-minutes.
       loop_tt leaves the CI configuration (make loop runs it). Every bench
       has a limit of at least 1.5 times its measured CPU.
     - The CI run's times in the README.
   * - R14
     - The whole-loop decks reach their operating point only through
       ngspice's transient fallback, so a latch or a floating plate may start
       unsettled.
     - minor
     - The whole-loop decks start from zero node voltages in power-down
       (uic), with the floating sampling plates at vcm and the SR latch in
       one state, because an operating point at slow failed outright.
     - The signoff notes of the CI run.
   * - R15
     - sumwake_opamp's input-pair comment gives other sizes than the device.
     - minor
     - Every size comment in sumwake_opamp matches its device.
     - None (a reading of the schematic).
   * - R16
     - One array of Cs1, Ci1 and C3 couples Cs1's driven plate and C3 to the
       summing-node nets and to out, which lands on the charge-transfer
       error.
     - serious
     - C3 sits apart in a grounded ring. Cs1 sits beside its own units,
       dummies or grounded strips only. a couples 0.10 fF to x, inn and ci.
       The 4.8 fF from a to b is part of Cs1 (row R26).
     - int1_coupling and int1_layout_rules in signoff/sumwake_int1.toml.
   * - R17
     - Whole-loop runs at other inputs stopped with 'timestep too small'
       after 107 to 335 clocks.
     - serious
     - Cause: a slow edge into a minimum gate with no breakpoint to cut the
       time step. The clock reaches the pin from a kit buffer with fast
       source edges, and the generator's settling delay is sharpened in
       steps (design note on whole-loop transient runs).
     - wakeup at every corner. Not cured for the record: make loop stopped
       at clock 1011. make loop-inputs now runs through the restarting
       record runner; cases 1 and 3 at typical ran 400 clocks each without
       a stop (design note "The whole-loop record stops on the solver",
       "Input cases").
   * - S4
     - Found in simulation: with the cascode bias source gated from the
       mirror node, pd release left op-amp 1 dead 50 us later at slow.
     - serious
     - The source takes its gate from its own diode fed by the bias.
     - opamp_start at every corner (project row opamp1_start, under 10 us)
       and the planted fault opamp_cascode_bias_from_nd.
   * - S5
     - Found in simulation: at reltol 1e-4 a decision within a few mV is set
       by the solver's error, not by the input (the model's threshold deck
       at fast).
     - minor
     - The model's comparator deck runs at reltol 1e-5. comp_decide and the
       whole-loop decks still run the comparator at 1e-4.
     - The model bench's threshold at every corner; listed in
       signoff/pending (comparator_tolerance).
   * - R18
     - Every deck with an XSPICE device (the sequencer in d_cosim, its
       bridges) ran at trtol 1, because ngspice replaces trtol by 1 there
       whatever the deck's .option line says. The whole-loop decks asked
       for 50, and the trials of trtol 7, 20 and 50 in the design notes all
       measured trtol 1.
     - serious
     - Every such deck sets xtrtol in its control block, and the record's
       segments print the tolerances ngspice applied. xtrtol 7 kept every
       bit over the 11 clocks it ran but stopped wakeup at typical on the
       settling delay's ramp, so the whole-loop decks stay at 1, which is
       what they always ran at. The setting is judged against a reltol 1e-5
       reference over the first 64 clocks after release.
     - make loop-accuracy (no bit differs, v1 within 29 uV against a bound
       of 50 uV); the applied trtol printed by every segment of make loop.
   * - R18a
     - A segment of the record restarted from saved node voltages holds the
       sequencer by sources, so it has no XSPICE device, and ngspice then
       applies loop_common's .option trtol, which was 50.
     - serious
     - loop_common's trtol equals the decks' xtrtol (1). The record fails
       unless every segment applied the same trtol, reltol and chgtol.
     - The record's trtol, reltol and chgtol figures (make loop).
   * - R18b
     - .ic cannot set the sequencer's state inside Icarus, so a segment
       restarted inside the wake-up sequence would not continue it.
     - serious
     - Segments restart only after ready, with the sequencer's outputs held
       by the same kit buffers at their values after ready. The first
       segment must reach a clock past ready, and ready must be high where
       every later segment starts.
     - The record runner's checks; the restart check (make
       loop-restart-check).
   * - R18c
     - A bound of 10 uV on v1 and v2 across a restart lies below the
       numerical floor: with the same bits, two runs that differ only in
       trtol end 22 uV apart on v2 after 38 clocks.
     - serious
     - Across a restart the bits must agree, v1 within the 50 uV of the
       accuracy target, and v2 within the difference that a harmless change
       (a breakpoint added at the restart instant) makes in the continuous
       run. Both differences are printed.
     - make loop-restart-check: the same 48 bits and v1 within 0.63 uV, but
       v2 9.4 uV off against 2.7 uV for the breakpoint, so the v2 bound is
       missed and listed in signoff/pending (restart_v2_bound).
   * - R18d
     - 1.2 s of CPU a clock needs about 210 time points a clock, while the
       clock rows keep about nine separate switching events at 28 to 45
       points each, and at 1.2 s the CI sum with restarts and reruns would
       still come to about 160 core-minutes.
     - serious
     - The clock generator's events were measured on the 38-clock stretch
       (loop_cost) before any target was fixed. The reset settling delay
       saved 3 points a clock at trtol 1, half-width phase drivers none,
       and xtrtol 7 gives about 450 points a clock but misses the accuracy
       bound at the first phase end. The floor at the decks' setting is
       about 840 points a clock, so the record stays outside CI.
     - make loop-cost and make loop-accuracy-xtrtol7 (design note "Clock
       generator events and the cost of the whole loop"); the CPU a clock
       and the CI sum in the README; ci_budget in signoff/pending.
   * - R19
     - The decision counts judged each decision against v2 - vcm at the
       strobe's rising edge, which comes a few ns after hold has closed Ci2
       onto inn. v2 is there within about 0.7 mV of its settled value, but
       a change of the clock generator can move that instant into the
       kick, and the loop_tt record already judged v2 20 ns before the
       rising clock edge.
     - minor
     - The count judges each decision against v2 - vcm 20 ns before the
       rising clock edge that precedes the strobe, the settled end of
       phase 2, as the record does. y is still read 1 us after the strobe.
       A strobe without a rising clock edge before it in the same
       clock-high phase stops the count. make loop-inputs uses the same
       count, 0 undecided and 0 wrong of 389 in cases 1 and 3 at typical.
     - wakeup at every corner (wake_undecided, wake_wrong), single runs at
       2f8a58a: 0 undecided and 0 wrong of 256 at typical, slow and fast,
       with 22, 26 and 22 decisions inside the 10 mV dead band. The strobe
       rose 3.9, 6.4 and 2.7 ns after the clock edge, where v2 - vcm
       differed from its settled value by up to 0.67, 0.72 and 0.23 mV.
   * - R20
     - ready_cycles counts the sequencer's clock edges in d_cosim, so it
       reads 10 whatever the analog blocks do, and the ones-density over
       256 bits would still pass with a start about 4 clocks late. No row
       showed that the converter works when ready rises.
     - serious
     - Three project rows on wakeup at every corner. v1 and v2 must lie
       within 5 mV of vcm 1 us after ready rises (ready_v1 and ready_v2,
       as the distance either side), and the analog supply current
       averaged over the clock period after ready must lie within 10 % of
       its average over the last 64 clocks of the record (ready_current),
       which shows the bias and both op-amps up. The outputs are read 1 us
       after the edge because ready rises about 3 ns after the clock edge,
       inside the kicks of the phase change and of the reset switches
       opening. Both integrators then hold through phase 1. The same
       bound is held at the edge itself as well (ready_edge_v1 and
       ready_edge_v2).
     - wakeup at every corner, the same single runs: v1 0.024, 0.025 and
       0.043 mV, v2 0.15, 0.051 and 0.45 mV, and the supply current 0.13,
       0.15 and 0.17 % from its settled value (12.4, 9.0 and 17.7 uA) at
       typical, slow and fast. At the edge itself v2 read 4.4, 4.3 and
       9.5 mV, a miss at fast on the kick. On the clock generator with the
       reset settling delay it reads 3.8, 3.6 and 2.5 mV (single wakeup
       runs at commit 8f1b020 at typical and slow, 6557064 at fast), inside
       the bound at every corner.
   * - R21
     - The phase-margin benches fed each op-amp an ideal 1 uA (0.5 uA) where
       the bias cell gives 0.74 to 1.40 uA, ran on copies of the integrators,
       and left the input devices' gate capacitance off the network side.
       bias_start loaded the bias with 2u/2u diodes.
     - serious
     - The loop is broken inside the cell's own netlist, with the op-amps
       biased from sumwake_bias and int1 loaded by int2, int2 by the
       comparator. A third state, reset, is run; it gives the lowest margin
       (op-amp 1 on the extraction 66.0, 66.6 and 63.6 deg at typical, slow
       and fast). bias_start loads the bias with the op-amps' own input
       diodes.
     - opamp1_phase_margin and opamp2_phase_margin at every corner; the
       crossings (op-amp 1 61.9 deg at ff 1.08 V 70 C).
   * - R21a
     - In the edited netlist x, ci and inn float at DC in phase 2, and the
       extraction couples inn to the op-amp's inner nets past the break.
     - minor
     - 1 GOhm from out to inn and from x to vcm inside the copy, run a second
       time at 10 GOhm in the ac analysis only, and the change in margin
       printed (dc_path_shift_deg). The coupling from inn to each inner net
       of the op-amp is printed, 3.9 fF in all.
     - int1_loop's figures at every corner.
   * - R22
     - The model's comparator and swing did not come from the loop. Its
       threshold deck gives 0.5 mV at every corner, and its swing limits
       ended where the gain -1 amplifier fell to 0.98 of ideal (about
       40 dB), nearly rail to rail. No row held the settled swing.
     - ordinary
     - Op-amp 1's swing now ends where its open-loop gain falls below 625
       (56 dB), the gain that the 0.2 % charge-transfer row needs without
       C3's correction at Cs1/Ci1 = 1/4. wakeup prints the room between
       each integrator's settled peak after ready and the nearer end of
       that corner's swing, with a row on each. The model's threshold now
       comes from the comparator in int2's load, with y driving int2's DAC
       and the step in v2 halved every clock down to 0.25 mV, which puts it
       at -0.77, -0.62 and -0.66 mV at typical, slow and fast (design note
       "Comparator threshold for the model at fast, 70 C", "Threshold in int2's load").
     - v1_swing and v2_swing on wakeup at every corner; the model bench's
       threshold_mv at every corner, which stops the bench if the
       decisions do not split at one threshold.
   * - R23
     - Power-down is measured only from a cold start in power-down. Entered
       during a conversion, op-amp 1's clamp pulls v1 to vss while Ci1
       still holds its charge, so ci can go below vss and open the NMOS
       switches on it.
     - ordinary
     - powerdown_entry converts 20 clocks at 0.35 V DC, raises pd mid-phase
       and reads the analog supply current over the last four clock periods
       of the next 100 us, with the lowest voltage on ci and x. ci goes 75
       to 106 mV below vss and the current stays at 0.0013 to 0.135 uA.
     - powerdown_after_conversion (at most 0.5 uA) at every corner.
   * - R24
     - The datasheet labelled int1's offset figures as schematic, while CI
       runs int1_offset on the extraction.
     - minor
     - Each figure's source in the datasheet names the configuration and
       run that made it. int1's figures now say extracted layout.
     - None: the labels were compared with signoff/sumwake.toml and
       signoff/sumwake_int1.toml once, with no test.
   * - R25
     - The model's SNDR did not add up with its own noise estimate: one
       8192-sample record scatters by several dB with the noise sequence
       and the sine's phase, so a single record could not be set against
       the quadrature sum of quantization and noise.
     - ordinary
     - The model bench judges sndr_db on the worst of two seeds at two sine
       phases, prints the two phases with the noise off, and prints each
       noise term in band. At typical the phase-90 records agree with the
       quadrature sum within 0.2 dB and the phase-0 records lie 0.8 dB
       below it (design note "In-band noise over the stretch row").
     - model_sndr and model_sndr_stretch on the worst record at every
       corner.
   * - R26
     - The driven-plate budget of 0.25 fF counted a to b, which is part of
       Cs1 itself: the five units' plate fringe and the ratio trim, matched
       by the same fringe on every Ci1 unit.
     - minor
     - The budget holds a to x, inn and ci. a to b counts in the ratio:
       Cs1 over Ci1, each from its MIM units at the kit's typical density
       and the extracted capacitance across it, within 0.2 % of b1 = 1/4,
       the charge-transfer row's own bound.
     - int1_driven_plate_coupling and int1_plate_ratio on the extraction
       (int1_coupling in signoff/sumwake_int1.toml).
   * - R27
     - S3 puts the strobe after hold has closed and with p1, but only
       clkgen_phases printed where it falls (strobe_delay_ns), so a change
       of the generator could move it into int2's reconfiguration or onto
       the DAC selects without failing a row.
     - minor
     - The strobe's rise is held against hold and against p1 by two project
       rows: in clkgen_phases, with 100 fF on each phase net, it rises after
       hold (2.24 to 5.64 ns) and crosses mid-supply ahead of p1 (0.48 to
       0.95 ns), because both follow p1b and the strobe net is lighter.
     - clock_strobe_after_hold and clock_strobe_before_p1 in clkgen_phases
       at every corner.
   * - S6
     - Found in the clean-clone CI run of commit 544fd92: 8 of
       int1_offset's 90 mismatch runs stopped with "timestep too small" on
       vcm, most at the first time point, once the clock generator had its
       reset settling delay.
     - serious
     - avdd rises over 1 us from the zero start of the run (design note
       "int1_offset stopped at its start on the new clock generator").
     - int1_offset at every corner, 30 samples, at commit 91fa9e6: all 90
       runs gave a value.
   * - S7
     - Found in the same run: with Cs2 doubled (the planted fault
       int2_double_cs2) the model's threshold search stalled at slow,
       because the steps after a high decision come out about 0.1 mV
       short, and the bench stopped with an error instead of a failing
       model_sndr.
     - ordinary
     - The search step halves down to 0.25 mV and stays there, over nine
       decisions (design note "Comparator threshold for the model at fast,
       70 C", "A floor on the search step").
     - The model bench at every corner at commit 91fa9e6, and with the
       fault's patch at every corner (41.0, 42.99 and 43.1 dB at typical,
       slow and fast, against 62 dB); signoff run's faults check in the
       clean-clone CI run of commit 6d69db5 caught it at 41.0 to 43.1 dB.
   * - S8
     - clkgen_phases loads each phase net with 100 fF, more than the macro,
       so its spacings read longer.
     - minor
     - Documents name the load; no requirement binds the 1 ns rows, so the
       circuit stays.
     - No bench in the macro's load.
   * - S9
     - Found in a clean-clone CI run of commit a977696 in a folder from
       mktemp -d: ngspice lowercased the absolute path of the sequencer's
       Icarus build in the wakeup deck, so the co-simulation found no file
       and failed or hung.
     - serious
     - Our benches write their decks through write_deck, which copies that
       file into the run folder under a lower-case name (design note
       "wakeup waited for ever in a checkout under a mixed-case path").
     - The write-deck cases of tests/model.test, and CI from a clean clone
       in a folder from mktemp -d.
