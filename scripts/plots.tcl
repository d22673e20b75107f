package require Tcl 8.6
package provide sumwake::plots 1.0

source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure.tcl]

namespace eval ::sumwake::plots {
    namespace export wakeup_window wakeup_rows header_vdd run_gnuplot
}

# WAKE-UP RECORD

# Stretch of a wake-up record from before clock periods ahead of the pd
# release to after periods past the first ready rise, clipped to the record.
# Logic levels are judged at the mean of vcm, which is half of avdd, and dvdd
# equals avdd at every corner.
proc ::sumwake::plots::wakeup_window {vectors period before after} {
    set times [dict get $vectors time]
    set middles [dict get $vectors vcm]
    set vcm [expr {[::tcl::mathop::+ {*}$middles] / [llength $middles]}]
    if {$vcm <= 0.0} {
        error "plots: vcm averages $vcm V"
    }
    set release [lindex [::sumwake::measure::edges $times [dict get $vectors pd] $vcm fall] 0]
    if {$release eq ""} {
        error "plots: pd never falls"
    }
    set ready [::sumwake::measure::first_after \
        [::sumwake::measure::edges $times [dict get $vectors ready] $vcm rise] $release]
    if {$ready eq ""} {
        error "plots: ready never rises after the release at $release s"
    }
    return [dict create release $release ready $ready vcm $vcm \
        from [expr {max([lindex $times 0], $release - $before * $period)}] \
        to [expr {min([lindex $times end], $ready + $after * $period)}]]
}

# Rows for the plot inside the window: time after the release in us, clk,
# pd, ready and y as shares of the supply, v1 and v2 about vcm in mV.
proc ::sumwake::plots::wakeup_rows {vectors window} {
    set vcm [dict get $window vcm]
    set supply [expr {2.0 * $vcm}]
    set release [dict get $window release]
    set from [dict get $window from]
    set to [dict get $window to]
    set rows {}
    foreach time [dict get $vectors time] clk [dict get $vectors clk] pd [dict get $vectors pd] \
            ready [dict get $vectors ready] y [dict get $vectors y] \
            v1 [dict get $vectors v1] v2 [dict get $vectors v2] {
        if {$time < $from || $time > $to} continue
        lappend rows [list [expr {1e6 * ($time - $release)}] \
            [expr {$clk / $supply}] [expr {$pd / $supply}] [expr {$ready / $supply}] \
            [expr {$y / $supply}] [expr {1e3 * ($v1 - $vcm)}] [expr {1e3 * ($v2 - $vcm)}]]
    }
    if {[llength $rows] < 2} {
        error "plots: [llength $rows] points between $from and $to s"
    }
    return $rows
}

# MODEL RUN

# Supply of a signoff run from the .param vdd line of its header.spice.
proc ::sumwake::plots::header_vdd {path} {
    if {![file readable $path]} {
        error "plots: no run header $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]} {
        error "plots: $path sets no vdd"
    }
    if {![string is double -strict $vdd] || $vdd <= 0.0} {
        error "plots: $path sets vdd to $vdd"
    }
    return $vdd
}

# GNUPLOT

# A failed plot can leave an empty picture behind, so the old one is deleted
# first and the new one checked.
proc ::sumwake::plots::run_gnuplot {script png} {
    file delete $png
    set handle [open "| gnuplot 2>@1" r+]
    puts $handle $script
    chan close $handle write
    set output [string trim [read $handle]]
    if {[catch {close $handle} message]} {
        error "plots: gnuplot failed: $output $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
}
