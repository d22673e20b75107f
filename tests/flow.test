package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow figures.tcl]
namespace import ::sumwake::flow::*

proc case {name} {
    file join $::root tests cases $name
}

proc read_case {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

# DETAILED ROUTE
test route-two {two violation records count two} -body {
    route_violations [case route_drc_two.rpt]
} -result 2

test route-clean {an empty report counts none} -body {
    route_violations [case route_drc_clean.rpt]
} -result 0

test route-garbled {text without records is not read as clean} -body {
    route_violations [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result {*not empty}

test route-missing {a missing report fails} -body {
    route_violations [case no_such_report.rpt]
} -returnCodes error -match glob -result {cannot read*}

# ANTENNAS
test antenna-sum {net and pin violations add up} -body {
    antenna_violations [read_case sta_good.txt]
} -result 3

test antenna-missing {output without both counts fails} -body {
    antenna_violations "\[INFO ANT-0002\] Found 0 net violations."
} -returnCodes error -result {no antenna counts in the check's output}

# KLAYOUT DRC
test drc-items {every item is listed with its rule and description} -body {
    lmap item [drc_items [case drc_two_rules.lyrdb]] {lindex $item 0}
} -result {M1.b M2.j/k M1.b}

test drc-density {only the density rule is set apart} -body {
    lmap item [drc_items [case drc_two_rules.lyrdb]] {density_rule [lindex $item 1]}
} -result {0 1 0}

test drc-clean {a report without items gives none} -body {
    drc_items [case drc_clean.lyrdb]
} -result {}

test drc-cut {a report cut short fails} -body {
    drc_items [case drc_cut.lyrdb]
} -returnCodes error -match glob -result {*not a whole KLayout report database}

test drc-missing {a missing report fails} -body {
    drc_items [case no_such.lyrdb]
} -returnCodes error -match glob -result {cannot read*}

# TIMING
test slacks-read {each corner and check keeps its own value and sign} -body {
    set found [slacks [read_case sta_good.txt] {slow fast}]
    list [dict get $found slow hold] [dict get $found fast hold] [dict get $found fast setup]
} -result {0.3557 -0.0420 14062.0156}

test slacks-missing {a corner without its hold slack fails} -body {
    slacks [read_case sta_missing_hold.txt] {slow fast}
} -returnCodes error -result {no hold slack at corner fast}

test slacks-unconstrained {INF slack, from no constrained path, fails} -body {
    slacks [read_case sta_unconstrained.txt] {slow fast}
} -returnCodes error -result {slack slow setup is INF}

test worst-first {the worst is found when it comes first} -body {
    worst {-0.042 0.3557 14061.4756}
} -result -0.042

test worst-last {the worst is found when it comes last} -body {
    worst {14061.4756 0.3557 -0.042}
} -result -0.042

test worst-empty {no values fail} -body {
    worst {}
} -returnCodes error -result {no values}

cleanupTests
