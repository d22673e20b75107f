* sumwake_seq RTL in Icarus through d_cosim, for long runs of the loop

.subckt sumwake_seq_rtl dvdd vss clk pd wake_2 wake_1 wake_0 run rst rstb ready

* INPUT BRIDGES
* One threshold at mid-supply, so no input is ever passed on as unknown.
abridge_in [clk pd wake_2 wake_1 wake_0] [clk_d pd_d wake_2_d wake_1_d wake_0_d] seq_in
.model seq_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n

* RTL
* Ports follow the module: clk, pd, wake[2:0] in, then run, rst, rstb, ready.
aseq [clk_d pd_d wake_2_d wake_1_d wake_0_d] [run_d rst_d rstb_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sumwake_seq.vvp"]

* OUTPUT BRIDGES AND DRIVERS
* The kit buffers give the analog blocks cell edges and cell drive.
abridge_out [run_d rst_d rstb_d ready_d] [run_a rst_a rstb_a ready_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
xbuf_run run run_a dvdd vss sg13g2_buf_1
xbuf_rst rst rst_a dvdd vss sg13g2_buf_1
xbuf_rstb rstb rstb_a dvdd vss sg13g2_buf_1
xbuf_ready ready ready_a dvdd vss sg13g2_buf_1

.ends sumwake_seq_rtl
