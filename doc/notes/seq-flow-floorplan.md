# Sequencer in the stock OpenROAD flow

## What failed

The first run of the kit's stock OpenROAD flow on sumwake_seq stopped in the
power grid with PDN-0185: "Insufficient width (50.40 um) to add straps on
layer TopMetal1". With that fixed, the routed block met timing, but the flow
had put four sg13g2_dlygate4sd3_1 delay cells in front of every flop input.

## Cause

- The platform's grid places 2.2 um TopMetal1 and TopMetal2 straps 75.6 um
  apart, starting 13.6 um into the core. A core sized from 20 % utilisation
  of 26 cells is about 50 um wide, too narrow for them.
- The constraints carried 1 ns of clock uncertainty, which OpenSTA applies to
  hold as well. The flow's hold repair then padded the flop-to-flop paths
  with delay cells (four from armed to run).

## Fix

The die is fixed at 120 um by 120 um with an 80 um core, which holds the
rings and one pair of straps. The clock uncertainty is 0.1 ns, and
HOLD_SLACK_MARGIN is 0.1 ns. seq_flow then gives no route, antenna or kit
DRC violation, and a worst slack of 0.092 ns (hold at the fast corner, with
the 5 % derate) against 14,061 ns of setup slack at the slow corner.

The 13 global density and fill coverage rules of the stock flow's minimal
deck stay open on a block this sparse, even with the stock metal fill. They
hold over the chip after its fill and are printed apart (density_rules_open).
