current_design sumwake_seq

set clk_period 15625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# INPUTS AND OUTPUTS
# wake is set on pins and run, rst, rstb and ready drive the analog blocks,
# so one tenth of the period is allowed outside on each side.
set_input_delay [expr {$clk_period * 0.1}] -clock clk [get_ports {wake[*]}]
set_output_delay [expr {$clk_period * 0.1}] -clock clk [get_ports {run rst rstb ready}]
set_load 0.02 [get_ports {run rst rstb ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk pd wake[*]}]

# POWER-DOWN RELEASE
# pd is asynchronous to clk. At release every flop but the first synchroniser
# stage has D = Q = 0, so only that stage can go metastable, and the second
# stage resolves it.
set_false_path -from [get_ports pd]
