# Time step collapse in seq_cells

## What failed

seq_cells, which runs the synthesised sequencer on the kit's transistor netlists, stopped with "timestep too small, trouble with node clk" in the middle of a clock edge. The edge moved with every change of setting, from 3 to 46 clock periods into the run. The same stimulus passed with the RTL in d_cosim, and with a single kit flip-flop and inverter on the same clock.

## Cause

Not found. The step grew to about 2 ns inside the 10 ns edge, then every retry failed down to 6e-21 s as the flops switched. Moving the node did not help: behind a kit buffer the trouble node became the buffer's inner node. These did not get through the whole run:

- a 10 ns or 100 ns maximum step;
- reltol 1e-3, trapezoidal integration, itl4=100 or rshunt;
- a 100 ohm source, or a kit buffer driving clk;
- a 100 fF clock net load alone.

## Fix

The bench sets abstol=1e-13 and chgtol=1e-16 and loads clk with 100 fF, which stands for the clock net of the macro. With both, the run completes at typ_1p20V_27C and slow_1p08V_0C, in about 9.5 minutes of CPU each. Each alone failed in some corner. The fix is empirical, so a change to the sequencer's cells or to the stimulus can bring the failure back. fast_1p32V_70C has not been run.
