yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cells_spice $kit/spice/sg13g2_stdcell.spice
set out $root/build/seq
file mkdir $out

# SYNTHESIS
read_slang $root/rtl/sumwake_seq.sv
hierarchy -check -top sumwake_seq
synth -top sumwake_seq -flatten
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean -purge
tee -o $out/sumwake_seq.stat stat -liberty $liberty
write_verilog -noattr $out/sumwake_seq.v
splitnets -ports -format _

# KIT CELL PORT ORDER
# write_spice takes instance pin order from the cell's module, so each used
# cell is redeclared as a blackbox in the order of its transistor netlist.
set ports [dict create]
set handle [open $cells_spice]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        dict set ports $name [regexp -all -inline {\S+} $pins]
    }
}
close $handle

set handle [open $out/sumwake_seq.v]
set used [regexp -all -inline {sg13g2_\w+} [read $handle]]
close $handle
set blackbox ""
foreach name [lsort -unique $used] {
    set pins [dict get $ports $name]
    append blackbox "(* blackbox *)\nmodule $name ([join $pins {, }]);\n"
    foreach pin $pins { append blackbox "  inout $pin;\n" }
    append blackbox "endmodule\n"
}
set handle [open $out/kit_cells_blackbox.v w]
puts -nonewline $handle $blackbox
close $handle
read_verilog -overwrite -lib $out/kit_cells_blackbox.v

write_spice -big_endian -pos dvdd -neg vss -nc_prefix nc_ $out/raw.spice

# SUPPLIES AND PORT ORDER
# write_spice leaves the top level unwrapped, with the supply pins of every
# cell unconnected as its last two nodes. Bare numeric nets get a prefix so
# that none can become node 0.
set handle [open $out/raw.spice]
set raw [read $handle]
close $handle
set netlist ".subckt sumwake_seq dvdd vss clk pd wake_2 wake_1 wake_0 run rst rstb ready\n"
foreach line [split $raw \n] {
    if {![regexp {^(X\S*)\s+(.*)\s+nc_\d+\s+nc_\d+\s+(sg13g2_\w+)$} $line -> inst nodes cell]} {
        continue
    }
    set named {}
    foreach node [regexp -all -inline {\S+} $nodes] {
        if {[string is digit $node]} { set node n$node }
        lappend named $node
    }
    if {[lsearch -regexp $named {^nc_}] >= 0} {
        error "unconnected pin in $line"
    }
    append netlist "$inst [join $named] dvdd vss $cell\n"
}
append netlist ".ends sumwake_seq\n"
set handle [open $out/sumwake_seq.spice w]
puts -nonewline $handle $netlist
close $handle
file delete $out/raw.spice
