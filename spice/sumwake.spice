* sumwake: second-order switched-capacitor delta-sigma modulator macro
.subckt sumwake avdd dvdd vss vin vcm vrefp vrefn clk pd wake_2 wake_1 wake_0 y ready
xanalog avdd vss vin vcm vrefp vrefn clk run rst rstb pd y sumwake_analog
xseq dvdd vss clk pd wake_2 wake_1 wake_0 run rst rstb ready sumwake_seq
.ends sumwake
