package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root scripts layout_rules.py]
set folder [file join $root build tests layouts]

# CASES
# The small layouts are drawn afresh by the tests into the build folder.
file delete -force $folder
exec $python [file join $root tests cases layouts.py] $folder

proc figures {name} {
    set output [exec $::python $::script [file join $::folder $name.gds]]
    set found [dict create]
    foreach {-> key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set found $key $value
    }
    return $found
}

proc nonzero {found} {
    dict filter $found script {key value} {expr {$value != 0}}
}

test clean {a clean layout has no violation of either rule} -body {
    nonzero [figures clean]
} -result {}

# LU.B
test lu-far {N+ Activ 24 um from the tie is one violation, all of it} -body {
    set found [figures lu_far]
    list [dict get $found lu_b_violations] [dict get $found lu_b_area_um2]
} -result {1 2.0000}

test lu-partial {only the part beyond 20 um is flagged} -body {
    set found [figures lu_partial]
    list [dict get $found lu_b_violations] [dict get $found lu_b_area_um2]
} -result {1 4.0000}

test lu-order {a far area is found whether drawn first or last} -body {
    list [dict get [figures lu_two] lu_b_area_um2] [dict get [figures lu_two_reversed] lu_b_area_um2]
} -result {2.0000 2.0000}

# WIDE-LINE SPACING
test m1-close {0.2 um beside a 0.5 um Metal1 line breaks M1.e alone} -body {
    nonzero [figures m1_close]
} -result {m1_e_violations 1 m1_e_closest_um 0.200 wide_space_violations 1}

test m1-notch {a notch inside one Metal1 shape counts} -body {
    dict get [figures m1_notch] m1_e_violations
} -result 1

test m1-both-wide {two wide lines facing each other are one violation} -body {
    dict get [figures m1_both_wide] m1_e_violations
} -result 1

test m1-closest {the closest of two spaces is found in either order} -body {
    set forward [figures m1_two]
    set reverse [figures m1_two_reversed]
    list [dict get $forward m1_e_violations] [dict get $forward m1_e_closest_um] \
        [dict get $reverse m1_e_violations] [dict get $reverse m1_e_closest_um]
} -result {2 0.150 2 0.150}

test m3-close {Metal3 takes the 0.24 um rule} -body {
    nonzero [figures m3_close]
} -result {m3_e_violations 1 m3_e_closest_um 0.220 wide_space_violations 1}

test m2-huge {0.5 um beside a 12 um Metal2 plate breaks M2.f, not M2.e} -body {
    nonzero [figures m2_huge]
} -result {m2_f_violations 1 m2_f_closest_um 0.500 wide_space_violations 1}

test tm2-close {4.5 um beside a 6 um TopMetal2 line over 60 um breaks TM2.bR} -body {
    nonzero [figures tm2_close]
} -result {tm2_br_violations 1 tm2_br_closest_um 4.500 wide_space_violations 1}

# BAD INPUT
test missing {a missing file fails} -body {
    figures no_such_layout
} -returnCodes error -match glob -result {cannot read*}

test garbled {a file that is not a stream fails} -body {
    figures garbled
} -returnCodes error -match glob -result {cannot read*}

# NETLIST OF THE BLOCK
set cells [file join $root tests cases layout_rules_cells.spice]

test netlist-match {a netlist with the top cell's subcircuit lets the figures through} -body {
    exec $python $script [file join $folder clean.gds] $cells
} -match glob -result {lu_b_violations = 0*wide_space_violations = 0}

test netlist-other {a netlist of other cells fails} -body {
    exec $python $script [file join $folder clean.gds] [file join $root tests cases layout_rules_other.spice]
} -returnCodes error -match glob -result {*has no subcircuit top}

test netlist-missing {a missing netlist fails} -body {
    exec $python $script [file join $folder clean.gds] [file join $folder no_such.spice]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
