package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]
namespace import ::sumwake::model::*

set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Inverting amplifier of gain -1 about vcm whose output bends as tanh, with
# the scale low below vcm and high above it. Its incremental gain falls to
# 0.98 where tanh is sqrt(0.02), so at 0.1414 of each scale.
proc tanh_sweep {vcm low high {from 0.0} {to 1.2} {step 0.002}} {
    set inputs {}
    set outputs {}
    for {set x $from} {$x <= $to + 1e-12} {set x [expr {$x + $step}]} {
        set drive [expr {$x - $vcm}]
        if {$drive > 0} {
            set out [expr {$vcm - $low * tanh($drive / $low)}]
        } else {
            set out [expr {$vcm + $high * tanh(-$drive / $high)}]
        }
        lappend inputs $x
        lappend outputs $out
    }
    return [list $inputs $outputs]
}

# Default parameters of the model for the end-to-end cases: the planned
# capacitor ratios and no noise.
proc planned {} {
    return [dict create gain1 0.25 leak1 2.5e-4 offset1 0.0 gain2 0.5 dac_gain2 0.25 leak2 5e-4 \
        low1 -0.45 high1 0.45 low2 -0.45 high2 0.45 threshold 0.0 noise1 0.0 noise2 0.0]
}

# DECKS

test deck-text {the title stays first, the header and cells follow, ROOT is filled in} -body {
    set text [deck_text [file join $root benches model comp.sp] /h/header.spice /h/cells.spice /project]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2]
} -result {{sumwake model parameters: comparator decision threshold} {.include /h/header.spice} {.include /h/cells.spice}}

test deck-root {$ROOT in a deck becomes the project's root} -body {
    set text [deck_text [file join $cases deck_root.sp] h n /project]
    list [string match {*file="/project/tests/cases/wave.txt"*} $text] [string match {*$ROOT*} $text]
} -result {1 0}

test deck-include {a project include is written in place with ROOT filled in} -body {
    set text [deck_text [file join $cases deck_include.sp] h n $root]
    list [string match "*sim_args=\\\[\"$root/build/seq/x.vvp\"\\\]*" $text] [string match {*$ROOT*} $text] \
        [regexp -line {^\.include.*deck_included} $text]
} -result {1 0 0}

test deck-include-missing {a project include that is missing is an error} -body {
    deck_text [file join $cases deck_include.sp] h n /no/such/root
} -returnCodes error -match glob -result {model: no included file*}

test deck-missing {a missing deck is an error} -body {
    deck_text [file join $cases no_such_deck.sp] h n r
} -returnCodes error -match glob -result {model: no deck*}

test deck-no-title {a deck whose first line is a comment is an error} -body {
    deck_text [file join $cases deck_no_title.sp] h n r
} -returnCodes error -match glob -result {*title line*}

# WRITTEN DECKS

test write-deck-cosim {a co-simulation file under a mixed-case path is copied in lower case} -body {
    set source [makeDirectory Mixed_Case]
    makeFile {vvp image} Seq.VVP $source
    set folder [makeDirectory deck_run]
    write_deck [file join $folder run.sp] "t\n.model m d_cosim simulation=\"ivlng\" sim_args=\[\"$source/Seq.VVP\"\]\n.end"
    set text [::sumwake::model::read_text [file join $folder run.sp] deck]
    list [regexp -line {^\.model m d_cosim simulation="ivlng" sim_args=\["\./seq\.vvp"\]$} $text] \
        [string match *Mixed_Case* $text] [string trim [::sumwake::model::read_text [file join $folder seq.vvp] copy]]
} -result {1 0 {vvp image}}

test write-deck-plain {a deck without sim_args is written as it is} -body {
    set folder [makeDirectory deck_run]
    write_deck [file join $folder run.sp] "t\nV1 A 0 1\n.end"
    ::sumwake::model::read_text [file join $folder run.sp] deck
} -result "t\nV1 A 0 1\n.end\n"

test write-deck-same-name {two co-simulation files that share a name in lower case are an error} -body {
    set first [makeDirectory Cosim_A]
    set second [makeDirectory Cosim_B]
    makeFile a Seq.vvp $first
    makeFile b seq.vvp $second
    set folder [makeDirectory deck_run]
    write_deck [file join $folder run.sp] \
        "t\n.model a d_cosim sim_args=\[\"$first/Seq.vvp\"\]\n.model b d_cosim sim_args=\[\"$second/seq.vvp\"\]"
} -returnCodes error -match glob -result {*share the name seq.vvp}

test write-deck-missing {a co-simulation file that is missing is an error} -body {
    set folder [makeDirectory deck_run]
    write_deck [file join $folder run.sp] "t\n.model m d_cosim sim_args=\[\"/no/such/Seq.vvp\"\]"
} -returnCodes error -match glob -result {model: no co-simulation file /no/such/Seq.vvp}

test write-deck-relative {a co-simulation file given by a relative path is an error} -body {
    set folder [makeDirectory deck_run]
    write_deck [file join $folder run.sp] "t\n.model m d_cosim sim_args=\[\"build/seq.vvp\"\]"
} -returnCodes error -match glob -result {*not an absolute path}

# FIGURES

test figures-good {figures are read by name, the last value printed wins} -body {
    set figures [read_figures [file join $cases model_figures.log] {step1_a_mv comp_y_0}]
    list [dict get $figures step1_a_mv] [dict get $figures comp_y_0]
} -result {-12.4513 1.2}

test figures-missing {a figure the log does not print is an error} -body {
    read_figures [file join $cases model_figures.log] {step2_a_mv}
} -returnCodes error -match glob -result {*prints no step2_a_mv}

test figures-garbled {a figure that is not a number is an error} -body {
    read_figures [file join $cases model_figures_garbled.log] {step1_a_mv}
} -returnCodes error -match glob -result {*not a number}

test figures-nan {nan is not a figure} -body {
    read_figures [file join $cases model_figures_garbled.log] {step1_b_mv}
} -returnCodes error -match glob -result {*not a number}

test figures-no-log {a missing log is an error} -body {
    read_figures [file join $cases no_such.log] {x}
} -returnCodes error -match glob -result {model: no log*}

# STEPS

test int1-gain {0.2 % charge-transfer error reads as a gain of 0.2495} -body {
    set gain [expr {0.25 * 0.998}]
    format %.6f [int1_gains [expr {$gain * (0.35 - 0.4)}] [expr {$gain * (0.05 - 0.4)}] 0.35 0.05]
} -result 0.249500

test int1-gain-order {the two runs in either order give the same gain} -body {
    set gain 0.249
    format %.6f [int1_gains [expr {$gain * (0.05 - 0.4)}] [expr {$gain * (0.35 - 0.4)}] 0.05 0.35]
} -result 0.249000

test int1-gain-sign {a step that falls with the input is an error} -body {
    int1_gains -0.0875 -0.0125 0.35 0.05
} -returnCodes error -match glob -result {*not positive}

test int1-gain-one-input {steps at one input are an error} -body {
    int1_gains 0.01 0.01 0.2 0.2
} -returnCodes error -match glob -result {*no gain}

proc int2_steps {gain dacGain offset} {
    list [expr {$gain * 0.3 - $dacGain * 0.4 + $offset}] [expr {$gain * 0.1 - $dacGain * 0.4 + $offset}] \
        [expr {$gain * -0.3 + $dacGain * 0.4 + $offset}]
}

test int2-gains {gain, DAC gain and offset come apart} -body {
    lassign [int2_steps 0.499 0.2495 1.3e-4] a b c
    set result [int2_gains $a $b $c 0.3 0.1 -0.3 0.4 -0.4]
    list [format %.5f [dict get $result gain]] [format %.5f [dict get $result dac_gain]] \
        [format %.6f [dict get $result offset]]
} -result {0.49900 0.24950 0.000130}

test int2-dac-double {Cd2 of twice its size reads as twice the DAC gain} -body {
    lassign [int2_steps 0.5 0.5 0.0] a b c
    format %.4f [dict get [int2_gains $a $b $c 0.3 0.1 -0.3 0.4 -0.4] dac_gain]
} -result 0.5000

test int2-one-reference {steps at one reference are an error} -body {
    int2_gains 0.05 -0.05 0.05 0.3 0.1 -0.3 0.4 0.4
} -returnCodes error -match glob -result {*do not separate*}

# SWING

test swing-limits {limits at 0.1414 of unequal scales below and above vcm} -body {
    lassign [tanh_sweep 0.6 2.0 3.0 0.0 1.2] inputs outputs
    lassign [::sumwake::model::swing_limits $inputs $outputs 0.6] low high
    list [near $low [expr {-0.14142 * 2.0}] 0.004] [near $high [expr {0.14142 * 3.0}] 0.004]
} -result {1 1}

test swing-limits-swapped {the scales swapped give the limits swapped} -body {
    lassign [tanh_sweep 0.6 3.0 2.0 0.0 1.2] inputs outputs
    lassign [::sumwake::model::swing_limits $inputs $outputs 0.6] low high
    list [near $low [expr {-0.14142 * 3.0}] 0.004] [near $high [expr {0.14142 * 2.0}] 0.004]
} -result {1 1}

test swing-reversed {a falling sweep gives the same limits} -body {
    lassign [tanh_sweep 0.6 2.0 3.0 0.0 1.2] inputs outputs
    lassign [::sumwake::model::swing_limits [lreverse $inputs] [lreverse $outputs] 0.6] low high
    list [near $low -0.2828 0.004] [near $high 0.4243 0.004]
} -result {1 1}

test swing-short {a sweep that never leaves the linear range is an error} -body {
    lassign [tanh_sweep 0.6 2.0 3.0 0.5 0.7] inputs outputs
    ::sumwake::model::swing_limits $inputs $outputs 0.6
} -returnCodes error -match glob -result {*ends before*}

test budget-share {0.2 % at Cs/Ci 1/4 needs A = 625, so the gain -1 amplifier keeps 0.99681} -body {
    format %.5f [::sumwake::model::budget_share 0.002 0.25]
} -result 0.99681

test budget-share-tighter {a tighter budget or a larger ratio asks for a larger share} -body {
    list [expr {[::sumwake::model::budget_share 0.001 0.25] > [::sumwake::model::budget_share 0.002 0.25]}] \
        [expr {[::sumwake::model::budget_share 0.002 0.5] > [::sumwake::model::budget_share 0.002 0.25]}]
} -result {1 1}

test budget-share-zero {no budget is an error} -body {
    ::sumwake::model::budget_share 0.0 0.25
} -returnCodes error -match glob -result {*no gain*}

test swing-margin {the nearer end counts, whichever side it is on} -body {
    list [format %.3f [swing_margin 0.2 -0.5 0.4]] [format %.3f [swing_margin 0.2 -0.4 0.5]]
} -result {0.200 0.200}

test swing-margin-outside {a peak beyond the swing leaves a negative margin} -body {
    format %.3f [swing_margin 0.45 -0.5 0.4]
} -result -0.050

test swing-margin-garbled {a figure that is not a number is an error} -body {
    swing_margin {} -0.5 0.4
} -returnCodes error -match glob -result {*swing margin*}

test swing-margin-one-sided {limits on one side of vcm are an error} -body {
    swing_margin 0.1 0.1 0.4
} -returnCodes error -match glob -result {*either side*}

test swing-ragged {more inputs than outputs is an error} -body {
    ::sumwake::model::swing_limits {0 1 2 3 4 5 6 7 8 9 10} {0 1 2} 0.6
} -returnCodes error -match glob -result {*swing sweep*}

# COMPARATOR

test threshold-known {y high from the fourth level puts the threshold half a step below it} -body {
    format %.4f [expr {1e3 * [comparator_threshold {0 0.01 0 1.2 1.19} -2e-3 1e-3 1.2]}]
} -result 0.5000

test threshold-negative {a crossing early in the staircase gives a negative threshold} -body {
    format %.4f [expr {1e3 * [comparator_threshold {0 1.2 1.2 1.2 1.2} -2e-3 1e-3 1.2]}]
} -result -1.5000

test threshold-inverted {y falling as the input rises is an error} -body {
    comparator_threshold {1.2 1.2 0 0 0} -2e-3 1e-3 1.2
} -returnCodes error -match glob -result {*do not cross once*}

test threshold-twice {decisions that cross twice are an error} -body {
    comparator_threshold {0 1.2 0 1.2 1.2} -2e-3 1e-3 1.2
} -returnCodes error -match glob -result {*do not cross once*}

test threshold-never {decisions that never cross are an error} -body {
    comparator_threshold {0 0 0 0 0} -2e-3 1e-3 1.2
} -returnCodes error -match glob -result {*do not cross once*}

test threshold-undecided {an output between the rails is an error} -body {
    comparator_threshold {0 0 0.6 1.2 1.2} -2e-3 1e-3 1.2
} -returnCodes error -match glob -result {*between the rails*}

# A search from +0.8 mV: y high there, then low at -7.2, -3.2, -1.2 and
# -0.2 mV, high at +0.3 mV, low at +0.05 mV and high at +0.175 mV.
proc search {} {
    set inputs [lmap value {0.8 -7.2 -3.2 -1.2 -0.2 0.3 0.05 0.175} {expr {1e-3 * $value}}]
    set levels {1.19999 8e-8 8e-8 0.0 8e-8 1.2 8e-8 1.19999}
    return [list $inputs $levels]
}

test loop-threshold-known {the gap from +0.05 to +0.175 mV puts the threshold at +0.1125 mV} -body {
    lassign [search] inputs levels
    format %.4f [expr {1e3 * [loop_threshold [loop_bracket $inputs $levels 1.2 0.4e-3]]}]
} -result 0.1125

test loop-bracket-known {the bracket is the highest low and the lowest high reading} -body {
    lassign [search] inputs levels
    lmap value [loop_bracket $inputs $levels 1.2 0.4e-3] {format %.4f [expr {1e3 * $value}]}
} -result {0.0500 0.1750}

test loop-threshold-order {the decisions in reverse order give the same threshold} -body {
    lassign [search] inputs levels
    format %.4f [expr {1e3 * [loop_threshold [loop_bracket [lreverse $inputs] [lreverse $levels] 1.2 0.4e-3]]}]
} -result 0.1125

test loop-threshold-negative {a search below vcm gives a negative threshold} -body {
    lassign [search] inputs levels
    format %.4f [expr {1e3 * [loop_threshold [loop_bracket [lmap input $inputs {expr {$input - 3e-3}}] $levels 1.2 0.4e-3]]}]
} -result -2.8875

test loop-threshold-swapped {y low above and high below the threshold is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs [lmap level $levels {expr {1.2 - $level}}] 1.2 0.4e-3
} -returnCodes error -match glob -result {*no one threshold splits the decisions}

test loop-threshold-stray {one high decision below a low one is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs [lreplace $levels 2 2 1.2] 1.2 0.4e-3
} -returnCodes error -match glob -result {*low at v2 = 0.05 mV and high at -3.2 mV*}

test loop-threshold-all-low {a search with no high decision is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs [lmap level $levels {expr {0.0}}] 1.2 0.4e-3
} -returnCodes error -match glob -result {*every decision of the search is low}

test loop-threshold-all-high {a search with no low decision is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs [lmap level $levels {expr {1.2}}] 1.2 0.4e-3
} -returnCodes error -match glob -result {*every decision of the search is high}

test loop-threshold-coarse {a gap wider than the resolution is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs $levels 1.2 0.1e-3
} -returnCodes error -match glob -result {*leave 0.125 mV between low and high*}

test loop-threshold-undecided {an output between the rails is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs [lreplace $levels 4 4 0.6] 1.2 0.4e-3
} -returnCodes error -match glob -result {*between the rails*}

test loop-threshold-short {a decision missing from the search is an error} -body {
    lassign [search] inputs levels
    loop_bracket $inputs [lrange $levels 1 end] 1.2 0.4e-3
} -returnCodes error -match glob -result {*8 inputs and 7 decisions}

test loop-threshold-garbled {a reading that is not a number is an error} -body {
    lassign [search] inputs levels
    loop_bracket [lreplace $inputs 2 2 nan] $levels 1.2 0.4e-3
} -returnCodes error -match glob -result {*not a number}

test search-steps-known {steps halve from the first, one fewer than the decisions} -body {
    search_steps 8e-3 4
} -result {0.008 0.004 0.002}

test search-steps-floor {steps halve down to the floor and stay there} -body {
    search_steps 8e-3 6 1.5e-3
} -result {0.008 0.004 0.002 0.0015 0.0015}

test search-steps-floor-negative {a negative floor is an error} -body {
    search_steps 8e-3 4 -1e-3
} -returnCodes error -match glob -result {*no search*}

test search-steps-none {a search of one decision is an error} -body {
    search_steps 8e-3 1
} -returnCodes error -match glob -result {*no search of 1 decisions*}

test search-steps-negative {a step that is not positive is an error} -body {
    search_steps -8e-3 4
} -returnCodes error -match glob -result {*no search*}

test search-text-known {the search's file for three decisions} -body {
    search_text 0.5 0.25 0.4e-3 1.2 3 8e-3 1e-5
} -result [join [list .param\ count=3 \
    {vdelta delta 0 pwl(0 0 7.5e-06 0 7.52e-06 0.008 1.75e-05 0.008 1.752e-05 0.004)} \
    {bv1 v1src 0 v=0.6 + ((2*v(y)/1.2 - 1)*(0.1 - v(delta)) - 0.0004)/0.5}] \n]

# v1 about vcm from the search file's bv1 line, for y and delta in volts.
proc search_v1 {text y delta} {
    regexp -line {^bv1 v1src 0 v=(.*)$} $text -> expression
    set value [expr [string map [list v(y) $y v(delta) $delta] $expression]]
    return [expr {$value - 0.6}]
}

# Value of a pwl point list at a time inside its span.
proc pwl_at {points time} {
    set previous {}
    foreach {t v} $points {
        if {$t >= $time && $previous ne ""} {
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $points end]
}

test search-text-steps {int2 on bv1 falls by delta after y high and rises by it after y low} -body {
    set gain 0.4999
    set dacGain 0.2501
    set offset 0.37e-3
    set text [search_text $gain $dacGain $offset 1.2 4 8e-3 15.625e-6]
    set steps {}
    foreach y {1.2 0.0} {
        set sign [expr {$y > 0.6 ? 1 : -1}]
        set v1 [search_v1 $text $y 2e-3]
        lappend steps [format %.4f [expr {1e3 * ($gain * $v1 - $dacGain * 0.4 * $sign + $offset)}]]
    }
    set steps
} -result {-2.0000 2.0000}

test search-text-clocks {delta is 0 in clock 0 and step k in phase 1 of clock 1 + k} -body {
    set text [search_text 0.5 0.25 0.0 1.2 4 8e-3 15.625e-6]
    regexp -line {^vdelta delta 0 pwl\((.*)\)$} $text -> points
    lmap clock {0 1 2 3} {
        format %.4f [expr {1e3 * [pwl_at $points [expr {($clock + 0.25) * 15.625e-6}]]}]
    }
} -result {0.0000 8.0000 4.0000 2.0000}

test search-text-no-dac {a DAC gain that is not positive is an error} -body {
    search_text 0.5 0.0 0.0 1.2 4 8e-3 15.625e-6
} -returnCodes error -match glob -result {*no search from an int2 gain*}

# NOISE

test noise-int1 {Ci's noise counts through 1 / gain} -body {
    lassign [sampled_noise {cs 90e-6 c3 0.0 ci 25e-6} {cs 0 cd 0 c3 0 ci 0} 0.25 0.5 0.25] first second
    list [format %.2f [expr {1e6 * $first}]] [format %.2f [expr {1e6 * $second}]]
} -result {134.54 0.00}

test noise-int2 {Cd2's noise counts through dac gain / gain} -body {
    lassign [sampled_noise {cs 0 c3 0 ci 0} {cs 0 cd 100e-6 c3 0 ci 0} 0.25 0.5 0.25] first second
    format %.2f [expr {1e6 * $second}]
} -result 50.00

test noise-missing {a missing noise total is an error} -body {
    sampled_noise {cs 0 c3 0} {cs 0 cd 0 c3 0 ci 0} 0.25 0.5 0.25
} -returnCodes error -match glob -result {*noise of ci is missing}

test inband-white {80 uV a clock at OSR 64 leaves 10 uV in band} -body {
    format %.3f [expr {1e6 * [inband_noise 80e-6 0.0 0.25 64]}]
} -result 10.000

test inband-shaped {1 mV at int2 reaches the input shaped by 1 - 1/z over gain1} -body {
    format %.2f [expr {1e6 * [inband_noise 0.0 1e-3 0.25 64]}]
} -result 14.17

test inband-no-band {osr 0 is an error} -body {
    inband_noise 1e-6 1e-6 0.25 0
} -returnCodes error -match glob -result {*no band*}

test inband-terms {each term alone: Cs1 and Ci1 through 1 / gain1 at 10 uV, int2 shaped} -body {
    set terms [inband_terms {cs 80e-6 c3 0.0 ci 20e-6} {cs 1e-3 cd 0.0 c3 0.0 ci 0.0} 0.25 0.5 0.25 64]
    lmap name {cs c3 ci int2} { format %.2f [expr {1e6 * [dict get $terms $name]}] }
} -result {10.00 0.00 10.00 14.17}

test inband-terms-sum {the terms add in quadrature to the whole} -body {
    set int1 {cs 90e-6 c3 40e-6 ci 25e-6}
    set int2 {cs 300e-6 cd 200e-6 c3 100e-6 ci 50e-6}
    set terms [inband_terms $int1 $int2 0.25 0.5 0.25 64]
    set sum 0.0
    dict for {name value} $terms { set sum [expr {$sum + $value ** 2}] }
    lassign [sampled_noise $int1 $int2 0.25 0.5 0.25] first second
    format %.4f [expr {1e6 * sqrt($sum) - 1e6 * [inband_noise $first $second 0.25 64]}]
} -result 0.0000

test inband-terms-missing {a missing noise total is an error} -body {
    inband_terms {cs 0 c3 0} {cs 0 cd 0 c3 0 ci 0} 0.25 0.5 0.25 64
} -returnCodes error -match glob -result {*noise of ci is missing}

# PARAMETERS

proc block_figures {} {
    return [dict create step1_a_mv -12.5 step1_b_mv -87.5 step2_a_mv 50.0 step2_b_mv -50.0 \
        step2_c_mv -50.0 opamp1_gain_db 60.0 opamp2_gain_db 40.0 offset_mv 0.1 \
        int1_cs_uv 90.0 int1_c3_uv 0.0 int1_ci_uv 25.0 int2_cs_uv 0.0 int2_cd_uv 0.0 \
        int2_c3_uv 0.0 int2_ci_uv 0.0 low1 -0.5 high1 0.45 low2 -0.52 high2 0.47 threshold 5e-4]
}

test parameters-known {block figures of the planned loop give its parameters} -body {
    set parameters [model_parameters [block_figures]]
    lmap name {gain1 gain2 dac_gain2 leak1 leak2 offset1 noise1 noise2 low1 high2 threshold} {
        format %.5g [dict get $parameters $name]
    }
} -result {0.25 0.5 0.25 0.00025 0.005 0.0001 0.00013454 0 -0.5 0.47 0.0005}

test parameters-missing {a block figure left out is an error} -body {
    model_parameters [dict remove [block_figures] opamp2_gain_db]
} -returnCodes error -match glob -result {*opamp2_gain_db*}

# PARAMETER FILE

test plusargs-round-trip {parameters written as plusargs read back, without the seed} -body {
    set path [makeFile [join [plusargs {gain1 0.2496 threshold -0.0005} 7] \n] model_args.txt]
    read_plusargs $path
} -result {gain1 0.2496 threshold -0.0005}

test plusargs-garbled {a line that is not a plusarg is an error} -body {
    read_plusargs [file join $cases model_args_garbled.txt]
} -returnCodes error -match glob -result {*is not a parameter}

test plusargs-missing {a missing parameter file is an error} -body {
    read_plusargs [file join $cases no_such_args.txt]
} -returnCodes error -match glob -result {model: no parameter file*}

# RECORDS

test bits-good {bits read as a list} -body {
    read_bits [file join $cases model_bits_good.txt] 4
} -result {1 0 1 1}

test bits-count {a short record is an error} -body {
    read_bits [file join $cases model_bits_good.txt] 8
} -returnCodes error -match glob -result {*4 bits, 8 expected}

test bits-garbled {a value other than 0 or 1 is an error} -body {
    read_bits [file join $cases model_bits_garbled.txt] 4
} -returnCodes error -match glob -result {*not a bit}

test delta-orders {the difference of densities is the same in both orders} -body {
    list [density_delta 0.75 0.7421875] [density_delta 0.7421875 0.75]
} -result {0.0078125 0.0078125}

test delta-range {a density outside 0 to 1 is an error} -body {
    density_delta 0.75 1.5
} -returnCodes error -match glob -result {*not a share}

# MODEL IN ICARUS

test model-dc-density {0.2 V dc gives a ones-density of 0.75} -body {
    set folder [makeDirectory model_run]
    lassign [run_model $folder $root [planned] 1 1.2 0.2 0.0 64 1024] bits edges
    list [near [::sumwake::measure::density $bits] 0.75 0.004] $edges
} -result {1 10}

test model-dc-negative {-0.2 V dc gives 0.25, so the loop's sign is right} -body {
    set folder [makeDirectory model_run]
    lassign [run_model $folder $root [planned] 1 1.2 -0.2 0.0 64 1024] bits edges
    near [::sumwake::measure::density $bits] 0.25 0.004
} -result 1

test model-sndr {the planned loop without noise gives 68 to 72 dB on the 0.2 V sine} -body {
    set folder [makeDirectory model_run]
    lassign [run_model $folder $root [planned] 1 1.2 0.2 [expr {25 * 64e3 / 8192}] 256 8192] bits
    set figure [::sumwake::measure::sndr [lmap bit $bits {expr {2.0 * $bit - 1.0}}] 25 64]
    expr {$figure > 68.0 && $figure < 72.0}
} -result 1

test model-phase {the sine moved by 90 degrees gives other bits at the same SNDR} -body {
    set folder [makeDirectory model_run]
    set frequency [expr {25 * 64e3 / 8192}]
    lassign [run_model $folder $root [planned] 1 1.2 0.2 $frequency 256 8192 0.0] first
    lassign [run_model $folder $root [planned] 1 1.2 0.2 $frequency 256 8192 90.0] second
    set figure [::sumwake::measure::sndr [lmap bit $second {expr {2.0 * $bit - 1.0}}] 25 64]
    list [expr {$first ne $second}] [expr {$figure > 68.0 && $figure < 72.0}]
} -result {1 1}

test model-cs2-double {int2 with twice its input gain loses more than 10 dB} -body {
    set folder [makeDirectory model_run]
    set parameters [dict replace [planned] gain2 1.0]
    lassign [run_model $folder $root $parameters 1 1.2 0.2 [expr {25 * 64e3 / 8192}] 256 8192] bits
    expr {[::sumwake::measure::sndr [lmap bit $bits {expr {2.0 * $bit - 1.0}}] 25 64] < 60.0}
} -result 1

test model-missing-parameter {a parameter left out stops the model} -body {
    set folder [makeDirectory model_run]
    run_model $folder $root [dict remove [planned] noise2] 1 1.2 0.2 0.0 64 256
} -returnCodes error -match glob -result {*sumwake_noise2 is missing*}

cleanupTests
