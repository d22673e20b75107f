Crossings
=========

The corners of CI are typical, slow (1.08 V, 0 C, wcs passives) and fast
(1.32 V, 70 C, bcs passives). We run each block's shortest bench once, outside
CI, at the crossings that the specification's ranges allow:

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1p08V_70C
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - ff_1p08V_70C
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ff_1p32V_0C
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - ss_bcs_1p08V_0C
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs_1p32V_70C
     - ff
     - 1.32 V
     - 70 C
     - wcs

`make crossings` runs them from signoff/record/crossings.toml, which adds
these corners to the CI configuration. The figures below come from one such
run on the schematic, on a clean clone at commit ba6cbbd (the cascoded op-amp
1 and the clock generator from gate delays, int1 not yet drawn).
clkgen_phases was run again after its deck was changed (see below), at
commit ba44f12, with `signoff sim signoff/record/crossings.toml
clkgen_phases` at all eight corners.
The phase-margin rows and the bias rows were run again after int1_loop and
int2_loop were rebuilt to break the loop inside the cells' own netlists
(int1 from its extraction, biased from sumwake_bias, phase 1, phase 2 and
reset) and bias_start was loaded with the op-amps' own input diodes, on the
tree of commit c6203d7, with `signoff sim signoff/record/crossings.toml`
for int1_loop, int2_loop and bias_start. The worst state is reset at every
crossing. Op-amp 1 keeps 1.9 deg over its row at ff 1.08 V 70 C.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss 1.08 V 70 C
     - ff 1.08 V 70 C
     - ff 1.32 V 0 C
     - ss, bcs, 1.08 V 0 C
     - ff, wcs, 1.32 V 70 C
   * - bias start-up, us (< 10)
     - 0.12
     - 0.08
     - 0.17
     - 0.04
     - 0.20
   * - ib1, uA (0.6 to 1.6)
     - 0.97
     - 1.31
     - 1.09
     - 0.96
     - 1.08
   * - op-amp 1 gain, dB (project row, >= 80)
     - 81.5
     - **79.2, missed**
     - 83.5
     - 84.0
     - 80.5
   * - op-amp 1 stack saturation margin, mV (>= 50)
     - 70.1
     - 80.6
     - 66.3
     - 75.0
     - 80.7
   * - op-amp 1 start after pd release, us (< 10)
     - 1.35
     - 0.74
     - 0.98
     - 1.45
     - 0.94
   * - op-amp 1 phase margin, extracted int1, worst of three states, deg (> 60)
     - 66.2
     - 61.9
     - 64.6
     - 62.3
     - 70.3
   * - op-amp 2 phase margin, worst of three states, deg (> 60)
     - 78.7
     - 77.7
     - 79.5
     - 75.0
     - 81.8
   * - int1 charge-transfer error, % (< 0.2)
     - 0.021
     - 0.017
     - 0.002
     - 0.020
     - 0.007
   * - comparator decision at +/-1 mV
     - right
     - right
     - right
     - right
     - right
   * - comparator delay, ns (< 200)
     - 4.06
     - 2.00
     - 1.31
     - 3.82
     - 1.60
   * - DAC selects follow p2 and y
     - yes
     - yes
     - yes
     - yes
     - yes
   * - non-overlap gap, 100 fF on each phase net, ns (>= 1)
     - 6.5
     - 4.0
     - 2.7
     - 6.3
     - 2.8
   * - p1a and p2a ahead, 100 fF on each phase net, ns (>= 1)
     - 3.86
     - 2.31
     - 1.54
     - 3.77
     - 1.68
   * - hold and p2 apart, 100 fF on each phase net, ns (>= 1)
     - 2.7
     - 1.8
     - 1.2
     - 2.6
     - 1.3
   * - p1 off to hold off, 100 fF on each phase net, ns (>= 15)
     - 34.3
     - 27.6
     - 18.5
     - 28.3
     - 22.7
   * - every phase off while run is low
     - yes
     - yes
     - yes
     - yes
     - yes

Failures
--------

- clkgen_phases stopped with 'timestep too small' at ff 1.32 V 0 C in the
  first run. Its clock came through 2 kOhm with 10 ns edges, into the
  generator's minimum gates, and it ran on KLU: the pattern of the design
  note on whole-loop transient runs. The deck now takes the clock from a kit
  buffer with 0.2 ns source edges and the default sparse solver, as the
  whole-loop decks do, and it runs at all eight corners. The figures above
  are from that deck.
- Op-amp 1's open-loop gain is 79.2 dB at ff 1.08 V 70 C, under the 80 dB of
  its project row, which was set to the gain reached at the three CI
  corners. The row that it serves, the charge-transfer error, is 0.017 % at
  that crossing. The miss is listed in signoff/pending (crossing_opamp1_gain).
