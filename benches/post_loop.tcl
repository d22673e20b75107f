source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::sumwake::measure::*

# RECORD
# 7 periods in 2048 samples at fs = 64 kHz, so the sine at 218.75 Hz is
# coherent. 64 cycles after ready are left for the loop to settle.
set vdd [run_setting SIGNOFF_VDD]
set vectors [load_vectors [file join [run_folder] loop.dat] {clk ready y}]
lassign [loop_sndr $vectors $vdd 15.625e-6 64 2048 7 64] figure samples
report sndr_db $figure

set handle [open [file join [run_folder] bits.txt] w]
puts $handle [join $samples \n]
close $handle
