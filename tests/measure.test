package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]
namespace import ::sumwake::measure::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Square wave of the given period, high for the first half, with 10 ns edges.
proc square {period cycles {delay 0.0}} {
    set times {0.0}
    set values {0.0}
    for {set n 0} {$n < $cycles} {incr n} {
        set t [expr {$delay + $n * $period}]
        lappend times [expr {$t + 1e-9}] [expr {$t + 11e-9}] \
            [expr {$t + $period / 2 + 1e-9}] [expr {$t + $period / 2 + 11e-9}]
        lappend values 0.0 1.2 1.2 0.0
    }
    return [list $times $values]
}

# TABLE INPUT

test read-good {three-column file reads as rows} -body {
    set rows [read_table [file join $cases wrdata_good.txt] 3]
    list [llength $rows] [expr {[lindex $rows 1 2] + 0.0}]
} -result {4 1.2}

test read-missing {a missing file is an error} -body {
    read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {measure: no data file*}

test read-garbled {a non-numeric field is an error} -body {
    read_table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number: 1.2.3*}

test read-ragged {a short line is an error} -body {
    read_table [file join $cases wrdata_ragged.txt]
} -returnCodes error -match glob -result {*2 fields, expected 3*}

test read-empty {an empty file is an error, not a zero} -body {
    read_table [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*holds 0 data lines*}

test read-columns {a wrong column count is an error} -body {
    read_table [file join $cases wrdata_good.txt] 4
} -returnCodes error -match glob -result {*has 3 columns, expected 4*}

# EDGES

test edges-rise {rising edges of a 1 us clock sit at mid-swing of each rise} -body {
    lassign [square 1e-6 3] times values
    set result {}
    foreach edge [edges $times $values 0.6 rise] {
        lappend result [format %.1f [expr {$edge * 1e9}]]
    }
    set result
} -result {6.0 1006.0 2006.0}

test edges-fall {falling edges come half a period after the rising ones} -body {
    lassign [square 1e-6 3] times values
    set result {}
    foreach edge [edges $times $values 0.6 fall] {
        lappend result [format %.1f [expr {$edge * 1e9}]]
    }
    set result
} -result {506.0 1506.0 2506.0}

test edges-direction {an unknown direction is an error} -body {
    edges {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# SAMPLING

# The output changes 100 ns after each rising clock edge, as the comparator's
# latch does, so sampling on the rising edge would read the previous cycle.
test sample-falling-edge {bits taken on the falling edge follow the new decision} -body {
    lassign [square 1e-6 4] clockTimes clockValues
    set pattern {1 0 0 1}
    set times {0.0}
    set values {0.0}
    foreach bit $pattern n {0 1 2 3} {
        set t [expr {$n * 1e-6 + 100e-9}]
        lappend times $t [expr {$t + 5e-9}]
        lappend values [lindex $values end] [expr {$bit * 1.2}]
    }
    lappend times 5e-6
    lappend values [lindex $values end]
    set instants [edges $clockTimes $clockValues 0.6 fall]
    bits [sample_at $times $values $instants] 0.6
} -result {1 0 0 1}

test sample-outside {an instant outside the record is an error} -body {
    sample_at {0 1} {0 1} {2}
} -returnCodes error -match glob -result {*outside the record*}

# DENSITY

test density-three-quarters {three ones in four} -body {
    density {1 0 1 1}
} -result 0.75

test density-one-quarter {one one in four, the complement} -body {
    density {0 1 0 0}
} -result 0.25

test density-empty {no bits is an error} -body {
    density {}
} -returnCodes error -match glob -result {*no bits*}

test density-not-bit {a level that is not a bit is an error} -body {
    density {1 0 0.6}
} -returnCodes error -match glob -result {*not a bit*}

# EDGE COUNTS

test count-ready {ready 2 ns after the tenth edge after release counts 10} -body {
    set clockEdges {}
    for {set n 1} {$n <= 20} {incr n} {
        lappend clockEdges [expr {$n * 15.625e-6}]
    }
    count_edges $clockEdges 5e-6 [expr {10 * 15.625e-6 + 2e-9}] 1e-6
} -result 10

test count-release-late {release just after an edge leaves that edge out} -body {
    set clockEdges {}
    for {set n 1} {$n <= 20} {incr n} {
        lappend clockEdges [expr {$n * 15.625e-6}]
    }
    count_edges $clockEdges [expr {15.625e-6 + 1e-9}] [expr {10 * 15.625e-6 + 2e-9}] 1e-6
} -result 9

test count-no-edge {an event far from any edge is an error} -body {
    count_edges {1e-6 2e-6 3e-6} 0 2.5e-6 0.1e-6
} -returnCodes error -match glob -result {*follows no clock edge*}

test count-before-start {an event before the start is an error} -body {
    count_edges {1e-6 2e-6} 2e-6 1e-6 0.1e-6
} -returnCodes error -match glob -result {*before the start*}

# AVERAGES

test average-ramp-whole {a ramp from 0 to 1 averages 0.5} -body {
    format %.6f [average {0 1} {0 1} 0 1]
} -result 0.500000

test average-ramp-upper {the upper half of the ramp averages 0.75} -body {
    format %.6f [average {0 1} {0 1} 0.5 1]
} -result 0.750000

test average-ramp-lower {the lower half averages 0.25} -body {
    format %.6f [average {0 1} {0 1} 0 0.5]
} -result 0.250000

test average-outside {a window outside the record is an error} -body {
    average {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {*outside the record*}

test average-empty {an empty window is an error} -body {
    average {0 1} {0 1} 0.5 0.5
} -returnCodes error -match glob -result {*empty window*}

# PEAK EXCURSION

test peak-low-side {the larger excursion below the reference wins} -body {
    format %.3f [peak_excursion {0.7 0.9 0.2} 0.6]
} -result 0.400

test peak-high-side {the larger excursion above the reference wins, other order} -body {
    format %.3f [peak_excursion {0.2 1.0 0.7} 0.6]
} -result 0.400

test peak-unequal {unequal excursions give the larger in both orders} -body {
    list [format %.2f [peak_excursion {0.5 0.9} 0.6]] \
        [format %.2f [peak_excursion {0.9 0.5} 0.6]]
} -result {0.30 0.30}

# SPECTRUM

test fft-impulse {an impulse has a flat spectrum} -body {
    lassign [fft {1 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}] real imag
    list [lsort -unique $real] [lsort -unique [lmap value $imag {expr {abs($value)}}]]
} -result {1.0 0.0}

test fft-tone {a cosine at bin 3 of 16 puts n/2 in bins 3 and 13} -body {
    set real {}
    set imag {}
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < 16} {incr i} {
        lappend real [expr {cos(2 * $pi * 3 * $i / 16)}]
        lappend imag 0.0
    }
    lassign [fft $real $imag] real imag
    list [format %.6f [lindex $real 3]] [format %.6f [lindex $real 13]] \
        [format %.6f [lindex $real 4]]
} -result {8.000000 8.000000 0.000000}

test fft-length {a length that is not a power of two is an error} -body {
    fft {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {*not a power of two*}

# Tone A at bin 13 against tone B at bin 25, both in the band of 4096 samples
# at OSR 64 (32 bins): SNDR is 20 log10(A / B) exactly. A large tone at bin
# 200 lies out of band and a DC offset sits in the bins left out.
proc two_tones {n a b} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < $n} {incr i} {
        lappend samples [expr {0.3 + $a * sin(2 * $pi * 13 * $i / $n)
            + $b * sin(2 * $pi * 25 * $i / $n + 0.4)
            + 0.5 * sin(2 * $pi * 200 * $i / $n)}]
    }
    return $samples
}

test sndr-40db {tones 100 to 1 in band give 40 dB} -body {
    format %.2f [sndr [two_tones 4096 0.5 0.005] 13 64]
} -result 40.00

test sndr-46db {halving the second tone adds 6.02 dB} -body {
    format %.2f [sndr [two_tones 4096 0.5 0.0025] 13 64]
} -result 46.02

test sndr-wrong-bin {naming the second tone as signal gives the negative figure} -body {
    format %.2f [sndr [two_tones 4096 0.5 0.005] 25 64]
} -result -40.00

test sndr-out-of-band {a signal bin beyond the band is an error} -body {
    sndr [two_tones 4096 0.5 0.005] 40 64
} -returnCodes error -match glob -result {*outside the band*}

test sndr-no-noise {a pure tone has no in-band noise and is an error} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < 256} {incr i} {
        lappend samples [expr {sin(2 * $pi * 5 * $i / 256)}]
    }
    sndr $samples 5 4
} -returnCodes error -match glob -result {*undefined*}

# Ideal second-order loop with b1 = 1/4, b2 = 1/2, a2 = 1/2, as in the
# architecture's loop equations, at -6 dBFS and 13 periods in 4096 samples.
# Its bitstream must show noise-shaped SNDR near 70 dB; this checks the loop
# arithmetic and the band bookkeeping together, so the bounds are loose.
test sndr-ideal-loop {the ideal loop's bitstream gives about 70 dB} -body {
    set pi [expr {acos(-1.0)}]
    set v1 0.0
    set v2 0.0
    set samples {}
    for {set i 0} {$i < 4096 + 64} {incr i} {
        set u [expr {0.5 * sin(2 * $pi * 13 * ($i - 64) / 4096.0)}]
        set y [expr {$v2 >= 0 ? 1.0 : -1.0}]
        set next1 [expr {$v1 + 0.25 * ($u - $y)}]
        set v2 [expr {$v2 + 0.5 * ($v1 - 0.5 * $y)}]
        set v1 $next1
        if {$i >= 64} {
            lappend samples $y
        }
    }
    set figure [sndr $samples 13 64]
    expr {$figure > 64.0 && $figure < 78.0}
} -result 1

cleanupTests
