package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]
namespace import ::sumwake::measure::*

set period 15.625e-6

# Synthetic wake-up record: clock edges at n T with 10 ns edges, pd falling
# at 23 us and ready rising 20 ns after the given edge. From the cycle that
# the ready edge begins, y repeats a pattern, changing 200 ns after each
# rising edge. Supply currents are constant, and v1 and v2 swing by
# amplitude1 and amplitude2 about vcm.
proc wake_record {readyEdge cycles pattern iavdd idvdd amplitude1 amplitude2} {
    set period $::period
    set vectors [dict create]
    foreach name {time clk pd ready y v1 v2 iavdd idvdd} {
        dict set vectors $name {}
    }
    set readyTime [expr {$readyEdge * $period + 20e-9}]
    set bit 0
    set last 0.0
    for {set n 0} {$n < $cycles} {incr n} {
        set t [expr {$n * $period}]
        if {$n >= $readyEdge} {
            set bit [lindex $pattern [expr {($n - $readyEdge) % [llength $pattern]}]]
        }
        foreach offset {0 10e-9 200e-9 210e-9 0.25 0.5 0.5001 0.75} level {0 1.2 1.2 1.2 1.2 1.2 0 0} {
            if {$offset < 1e-6} {
                set time [expr {$t + $offset}]
            } else {
                set time [expr {$t + $offset * $period}]
            }
            dict lappend vectors time $time
            dict lappend vectors clk $level
            dict lappend vectors pd [expr {$time < 23e-6 ? 1.2 : 0.0}]
            dict lappend vectors ready [expr {$time < $readyTime ? 0.0 : 1.2}]
            if {$time >= $t + 200e-9} {
                set last [expr {$bit * 1.2}]
            }
            dict lappend vectors y $last
            set phase [expr {2 * acos(-1.0) * $time / (40 * $period)}]
            dict lappend vectors v1 [expr {0.6 + $amplitude1 * sin($phase)}]
            dict lappend vectors v2 [expr {0.6 - $amplitude2 * cos($phase)}]
            dict lappend vectors iavdd $iavdd
            dict lappend vectors idvdd $idvdd
        }
    }
    return $vectors
}

test wake-ready {ready on the tenth edge after release counts 10} -body {
    set vectors [wake_record 11 280 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    dict get [wakeup_figures $vectors 1.2 1.2 $period 256] ready_cycles
} -result 10

test wake-density {the pattern 1 1 1 0 after ready gives 0.75} -body {
    set vectors [wake_record 11 280 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    dict get [wakeup_figures $vectors 1.2 1.2 $period 256] density
} -result 0.75

test wake-density-inverse {the pattern 0 0 0 1 gives 0.25} -body {
    set vectors [wake_record 11 280 {0 0 0 1} -10e-6 -1e-6 0.2 0.1]
    dict get [wakeup_figures $vectors 1.2 1.2 $period 256] density
} -result 0.25

test wake-power {10 uA and 1 uA at 1.2 V give 13.2 uW} -body {
    set vectors [wake_record 11 280 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    format %.3f [dict get [wakeup_figures $vectors 1.2 1.2 $period 256] power_uw]
} -result 13.200

test wake-power-supplies {each supply is weighted by its own voltage} -body {
    set vectors [wake_record 11 280 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    format %.3f [dict get [wakeup_figures $vectors 1.2 1.0 $period 256] power_uw]
} -result 13.000

test wake-peaks {v1 and v2 peaks in mV, the larger of v1 and v2 each} -body {
    set vectors [wake_record 11 280 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    set figures [wakeup_figures $vectors 1.2 1.2 $period 256]
    list [expr {round([dict get $figures v1_peak_mv])}] [expr {round([dict get $figures v2_peak_mv])}]
} -result {200 100}

test wake-peaks-swapped {swapped amplitudes swap the peaks} -body {
    set vectors [wake_record 11 280 {1 1 1 0} -10e-6 -1e-6 0.1 0.2]
    set figures [wakeup_figures $vectors 1.2 1.2 $period 256]
    list [expr {round([dict get $figures v1_peak_mv])}] [expr {round([dict get $figures v2_peak_mv])}]
} -result {100 200}

test wake-short-record {a record that ends before 256 cycles after ready is an error} -body {
    set vectors [wake_record 11 200 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    wakeup_figures $vectors 1.2 1.2 $period 256
} -returnCodes error -match glob -result {*falling clock edges after*}

test wake-no-ready {a record in which ready never rises is an error} -body {
    set vectors [wake_record 400 280 {1 1 1 0} -10e-6 -1e-6 0.2 0.1]
    wakeup_figures $vectors 1.2 1.2 $period 256
} -returnCodes error -match glob -result {*ready never rises*}

# Loop record: the ideal loop's bits, pattern index 0 in the cycle that the
# ready edge begins. loop_sndr must start in the cycle that begins settle
# edges after ready (index 37) and give the same SNDR as those bits handed to
# sndr directly.
test loop-sndr-window {the record starts settle cycles after ready} -body {
    set pi [expr {acos(-1.0)}]
    set v1 0.0
    set v2 0.0
    set pattern {}
    for {set i 0} {$i < 1024 + 40} {incr i} {
        set u [expr {0.5 * sin(2 * $pi * 5 * ($i - 40) / 1024.0)}]
        set y [expr {$v2 >= 0 ? 1 : 0}]
        set next1 [expr {$v1 + 0.25 * ($u - (2 * $y - 1))}]
        set v2 [expr {$v2 + 0.5 * ($v1 - 0.5 * (2 * $y - 1))}]
        set v1 $next1
        lappend pattern $y
    }
    set vectors [wake_record 2 [expr {1024 + 45}] $pattern -10e-6 -1e-6 0.2 0.1]
    lassign [loop_sndr $vectors 1.2 $period 37 1024 5 16] figure samples
    set direct [sndr [lmap bit [lrange $pattern 37 [expr {37 + 1023}]] {expr {2.0 * $bit - 1.0}}] 5 16]
    list [llength $samples] [expr {abs($figure - $direct) < 1e-9}] [expr {$figure > 30}]
} -result {1024 1 1}

cleanupTests
