source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] accuracy.tcl]
source [file join [file dirname [file normalize [info script]]] loop_cost_lib.tcl]
namespace import ::sumwake::model::deck_text ::sumwake::model::prepare_folder
namespace import ::sumwake::measure::report ::sumwake::measure::run_setting \
    ::sumwake::measure::run_folder ::sumwake::measure::edges ::sumwake::measure::read_table
namespace import ::sumwake::accuracy::applied_tolerances ::sumwake::accuracy::run_cost
namespace import ::sumwake::loop_cost::*

# The deck (benches/wakeup.sp in the configuration) is cut to the first
# clocks after the release and run at the given xtrtol, with the clock
# generator's nets and the comparator's latch saved at every time point.
set clocks 38
set period 15.625e-6
set stop [expr {($clocks + 2) * $period + 1e-6}]
set window 100e-9
set merge 0.5e-9
set comparatorNets {outa outb q qb}

if {[catch {
    if {[llength $argv] != 2} {
        error "usage: tclsh benches/loop_cost.tcl DECK XTRTOL"
    }
    lassign $argv deck xtrtol
    set folder [run_folder]
    set vdd [run_setting SIGNOFF_VDD]
    set threshold [expr {$vdd / 2}]
    set root [pwd]
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [deck_text $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root [list $cells]]
    set generator [generator_nets $::env(SIGNOFF_NETLIST)]
    set saved [concat $generator [lmap net $comparatorNets {string cat xanalog.xcomp. $net}]]

    # RUN
    prepare_folder $folder
    ::sumwake::model::write_deck [file join $folder cost.sp] [edit_deck $text $xtrtol $stop $saved]
    cd $folder
    set status [catch {exec ngspice -b cost.sp >& cost.log} message]
    cd $root
    set log [::sumwake::model::read_text [file join $folder cost.log] log]
    set applied [dict merge [applied_tolerances $log] [run_cost $log]]
    if {[dict get $applied trtol] != $xtrtol} {
        error "the run applied trtol [dict get $applied trtol], not $xtrtol"
    }
    set rows [read_table [file join $folder clock.dat] [expr {[llength $saved] + 1}]]
    set times [lmap row $rows {lindex $row 0}]
    set last [lindex $times end]
    set failed [expr {$status || [regexp -line -nocase {Timestep too small|simulation\(s\) aborted|^Error} $log]}]
    if {$failed} {
        puts stderr [format "stopped at %.6g us after %.0f accepted points and %.1f s of analysis" \
            [expr {1e6 * $last}] [dict get $applied points] [dict get $applied seconds]]
        error "ngspice stopped (see [file join $folder cost.log])"
    }
    if {$last < $stop * (1 - 1e-9)} {
        error "the record ends at $last s, short of $stop s"
    }

    # EVENTS
    # Edges of whole clocks after the first phase 1 that follows run, so
    # every edge drives the generator.
    set columns {}
    for {set k 1} {$k <= [llength $saved]} {incr k} {
        lappend columns [lmap row $rows {lindex $row $k}]
    }
    set clk [lindex $columns [lsearch -exact $saved clk]]
    set p1 [lindex $columns [lsearch -exact $saved xanalog.p1]]
    set firstPhase [lindex [edges $times $p1 $threshold rise] 0]
    if {$firstPhase eq ""} {
        error "p1 never rises"
    }
    set edgeSets [dict create]
    foreach direction {rise fall} {
        dict set edgeSets $direction [lmap edge [edges $times $clk $threshold $direction] {
            if {$edge < $firstPhase + $period} continue
            set edge
        }]
    }
} message]} {
    puts stderr "loop cost bench: $message"
    exit 1
}

report trtol [dict get $applied trtol]
report reltol_ppm [expr {1e6 * [dict get $applied reltol]}]
report cpu_s_per_clock [expr {[dict get $applied seconds] / ($stop / $period)}]
report points_per_clock [expr {[dict get $applied points] / ($stop / $period)}]

# One line an event of every edge
dict for {direction edgeList} $edgeSets {
    set summary [clock_events $times $columns $saved $edgeList $threshold $window $merge]
    set counts [lmap entry $summary {llength [lindex $entry 1]}]
    set inWindow [lmap entry $summary {
        expr {[tcl::mathop::+ 0 {*}[lmap event [lindex $entry 1] {lindex $event 3}]] + [lindex $entry 2]}
    }]
    report ${direction}_edges [llength $summary]
    report ${direction}_events_min [tcl::mathfunc::min {*}$counts]
    report ${direction}_events_max [tcl::mathfunc::max {*}$counts]
    report ${direction}_points_per_edge [expr {double([tcl::mathop::+ {*}$inWindow]) / [llength $inWindow]}]
    foreach entry $summary {
        lassign $entry edge events quiet
        foreach event $events {
            lassign $event first final nets points
            puts [format "%s edge at %.4f us: %.2f to %.2f ns, %d points, %s" $direction \
                [expr {1e6 * $edge}] [expr {1e9 * ($first - $edge)}] [expr {1e9 * ($final - $edge)}] \
                $points [join [lmap net $nets {short_name $net}] " "]]
        }
    }
}
