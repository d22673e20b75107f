# Sequencer RTL unknown when pd starts high without an edge

## What failed

In a first version of the self-checking testbench, pd was given its power-up
value in its declaration (`logic pd = 1'b1`). Every output of sumwake_seq
stayed unknown until the first rising clock edge, and with the clock stopped
it stays unknown for good. The synthesised netlist on the kit's cell models
gives known outputs in the same case.

## Cause

The flops clear on `posedge pd`. A variable that is set in its declaration
takes the value before any process starts, so the RTL sees no edge on pd.
The kit's flip-flop primitive clears on the level of its reset input, so the
netlist is not affected.

## Fix

The testbenches drive pd high from an initial block at time 0, which is an
edge from unknown to 1. The reset test (seq_reset) does the same and passes
on the RTL and on the netlist. A testbench or model that instantiates
sumwake_seq must drive pd the same way, because the RTL is left as it is.
