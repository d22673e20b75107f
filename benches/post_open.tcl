source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::sumwake::measure::*

# Tail, input pair, cascodes and the mirror's output side of the first stage.
set handle [open [file join [run_folder] run.log] r]
set text [read $handle]
close $handle
lassign [stack_margin $text {m5 m1 m2 m1c m2c m4}] device margin
puts "smallest saturation margin: $device"
report sat_margin_mv [expr {1e3 * $margin}]
