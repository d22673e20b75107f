package require tcltest
namespace import ::tcltest::*

set benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]
source [file join $benches measure.tcl]
namespace import ::sumwake::measure::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc stack_text {rows} {
    set lines {}
    foreach row $rows {
        lappend lines "stack $row"
    }
    join $lines \n
}

# Runs the post script on a folder and returns its output, or the error.
proc post_open {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    try {
        exec [info nameofexecutable] [file join $::benches post_open.tcl] 2>@1
    } finally {
        unset ::env(SIGNOFF_DIR)
        if {$saved ne ""} {
            array set ::env $saved
        }
    }
}

# SATURATION MARGIN

test stack-known {Vds less Vdsat of the tightest device, in volts} -body {
    lassign [stack_margin [stack_text {{a 0.30 0.10} {b 0.18 0.11} {c 0.25 0.10}}] {a b c}] name margin
    list $name [format %.3f $margin]
} -result {b 0.070}

test stack-order-first {the smaller margin wins when it comes first} -body {
    lindex [stack_margin [stack_text {{a 0.15 0.10} {b 0.40 0.10}}] {a b}] 0
} -result a

test stack-order-last {the smaller margin wins when it comes last} -body {
    lindex [stack_margin [stack_text {{a 0.40 0.10} {b 0.15 0.10}}] {a b}] 0
} -result b

test stack-sign {a device out of saturation gives a negative margin} -body {
    format %.3f [lindex [stack_margin [stack_text {{a 0.05 0.11} {b 0.30 0.10}}] {a b}] 1]
} -result -0.060

test stack-unlisted {a device not asked for does not count} -body {
    lindex [stack_margin [stack_text {{a 0.30 0.10} {z 0.01 0.10}}] {a}] 0
} -result a

test stack-missing {a device with no line is an error} -body {
    stack_margin [stack_text {{a 0.30 0.10}}] {a b}
} -returnCodes error -result {measure: no stack line for b}

test stack-garbled {a non-numeric value is an error} -body {
    stack_margin [stack_text {{a 0.30 0.10} {b 0.3.0 0.10}}] {a b}
} -returnCodes error -result {measure: stack b: not a number: 0.3.0}

test stack-short {a line without its Vdsat is an error} -body {
    stack_margin [stack_text {{a 0.30 0.10} {b 0.30}}] {a b}
} -returnCodes error -match glob -result {measure: stack line needs a name and two numbers*}

test stack-twice {a device listed twice is an error} -body {
    stack_margin [stack_text {{a 0.30 0.10} {a 0.20 0.10}}] {a}
} -returnCodes error -result {measure: stack a appears twice}

test stack-empty {no devices named is an error} -body {
    stack_margin [stack_text {{a 0.30 0.10}}] {}
} -returnCodes error -result {measure: no stacked devices named}

# POST SCRIPT

test post-open-log {a logged first stage gives its margin in mV} -body {
    post_open [file join $cases open_good]
} -result "smallest saturation margin: m2\nsat_margin_mv = 72.52"

test post-open-missing {a run folder without a log fails} -body {
    post_open [file join $cases no_such_folder]
} -returnCodes error -match glob -result {*SIGNOFF_DIR does not name a run folder*}

test post-open-cut {a log cut short before the cascodes fails} -body {
    post_open [file join $cases open_cut]
} -returnCodes error -match glob -result {*no stack line for m1c*}

cleanupTests
