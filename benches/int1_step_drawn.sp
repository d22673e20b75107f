sumwake int1 charge transfer per step, drawn cell among schematic neighbours
.include $ROOT/build/xschem/sumwake_clkgen.spice
.include $ROOT/build/xschem/sumwake_dac.spice
.include $ROOT/build/xschem/sumwake_bias.spice
.include $ROOT/build/xschem/sumwake_int2.spice
.include $ROOT/benches/int1_step.sp
