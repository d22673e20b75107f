source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] accuracy.tcl]
namespace import ::sumwake::model::deck_text ::sumwake::model::prepare_folder
namespace import ::sumwake::measure::report ::sumwake::measure::run_setting \
    ::sumwake::measure::run_folder ::sumwake::measure::load_vectors ::sumwake::measure::wakeup_columns
namespace import ::sumwake::accuracy::*

# The deck is the argument (benches/wakeup.sp in the configuration), cut to
# the first clocks after the release. It runs as it stands and once more at
# the reference tolerances below. A reltol as second argument is added to
# the first run as a deck option, and an xtrtol as third argument replaces
# the deck's own, for a trial setting.
set clocks 64
set period 15.625e-6
set release 23.3e-6
set lead 20e-9
set referenceReltol 1e-5
set referenceTrtol 1

# The deck's release falls in clock 1, so its first clocks end one period
# after rise clocks + 2.
set stop [expr {($clocks + 2) * $period + 1e-6}]

proc edit_deck {text reltol xtrtol stop} {
    set lines [split $text \n]
    set tran [lsearch -all -regexp $lines {^tran\s}]
    set control [lsearch -all -exact $lines .control]
    set trtol [lsearch -all -regexp $lines {^set xtrtol=}]
    if {[llength $tran] != 1 || [llength $control] != 1 || [llength $trtol] != 1} {
        error "the deck needs one .control, one tran and one set xtrtol line"
    }
    set tran [lindex $tran 0]
    if {![regexp {^tran\s+(\S+)\s+\S+\s+(.*)$} [lindex $lines $tran] -> step rest]} {
        error "the deck's tran line '[lindex $lines $tran]' has no stop time"
    }

    # Later lines first, so the indices hold.
    set lines [lreplace $lines $tran $tran "tran $step $stop $rest" option]
    if {$xtrtol ne ""} {
        set lines [option_trtol [lreplace $lines $trtol $trtol "set xtrtol=$xtrtol"] $xtrtol]
    }
    if {$reltol ne ""} {
        set lines [linsert $lines [lindex $control 0] ".option reltol=$reltol"]
    }
    return [join $lines \n]
}

# Starts ngspice in its own folder and copies its output to the log in the
# background. finished(NAME) is set to its exit status and message.
proc start_run {folder name text} {
    file mkdir $folder
    prepare_folder $folder
    ::sumwake::model::write_deck [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set channel [open |[list ngspice -b $name.sp 2>@1] r]
    cd $here
    set log [open [file join $folder $name.log] w]
    fconfigure $channel -blocking 0
    fcopy $channel $log -command [list end_run $name $channel $log]
}

proc end_run {name channel log bytes {message {}}} {
    close $log
    fconfigure $channel -blocking 1
    set status [catch {close $channel} closing]
    set ::finished($name) [list [expr {$status || $message ne ""}] "$message$closing"]
}

# ngspice can end with status 0 after an error, so its log is searched too.
proc finish_run {folder name} {
    if {![info exists ::finished($name)]} {
        vwait ::finished($name)
    }
    set log [file join $folder $name.log]
    lassign $::finished($name) status message
    if {$status} {
        error "ngspice $name failed: $message (see $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{^Error} {simulation\(s\) aborted} {Timestep too small} {doAnalyses: }
            {Unable to open} {mismatched XSPICE}} {
        if {[regexp -line -nocase $pattern $text]} {
            error "ngspice $name reports an error (see $log)"
        }
    }
    return $text
}

if {[catch {
    if {[llength $argv] ni {1 2 3}} {
        error "usage: tclsh benches/loop_accuracy.tcl DECK ?RELTOL? ?XTRTOL?"
    }
    lassign $argv deck trialReltol trialTrtol
    set folder [run_folder]
    set vdd [run_setting SIGNOFF_VDD]
    set dvdd [run_setting SIGNOFF_DVDD]
    set root [pwd]
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [deck_text $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root [list $cells]]

    # RUNS
    # The two runs go at once, one thread each, in folders of their own.
    set runs {reference trial}
    set settings [dict create reference [list $referenceReltol $referenceTrtol] trial [list $trialReltol $trialTrtol]]
    foreach run $runs {
        lassign [dict get $settings $run] reltol xtrtol
        start_run [file join $folder $run] $run [edit_deck $text $reltol $xtrtol $stop]
    }
    set logs [dict create]
    set failures {}
    foreach run $runs {
        if {[catch {dict set logs $run [finish_run [file join $folder $run] $run]} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }

    # TOLERANCES
    set applied [dict create]
    foreach run $runs {
        dict set applied $run [applied_tolerances [dict get $logs $run]]
        dict set applied $run [dict merge [dict get $applied $run] [run_cost [dict get $logs $run]]]
    }
    if {[dict get $applied reference reltol] != $referenceReltol
            || [dict get $applied reference trtol] != $referenceTrtol} {
        error "the reference ran at reltol [dict get $applied reference reltol] and trtol\
            [dict get $applied reference trtol], not $referenceReltol and $referenceTrtol"
    }
    if {$trialReltol ne "" && [dict get $applied trial reltol] != $trialReltol} {
        error "the trial ran at reltol [dict get $applied trial reltol], not $trialReltol"
    }
    if {$trialTrtol ne "" && [dict get $applied trial trtol] != $trialTrtol} {
        error "the trial ran at trtol [dict get $applied trial trtol], not $trialTrtol"
    }

    # COMPARISON
    set records [dict create]
    foreach run $runs {
        dict set records $run [load_vectors [file join $folder $run wakeup.dat] [wakeup_columns]]
    }
    set result [compare_runs [dict get $records reference] [dict get $records trial] \
        $vdd $dvdd $period $clocks $lead]
    if {[dict get $result bits] != $clocks} {
        error "[dict get $result bits] bits compared, $clocks expected"
    }
    set runClocks [expr {$stop / $period}]
} message]} {
    puts stderr "loop accuracy bench: $message"
    exit 1
}

report bits_compared [dict get $result bits]
report phase_ends [dict get $result phase_ends]
report bits_differ [dict get $result bits_differ]
report v1_difference_uv [expr {1e6 * [dict get $result v1_difference]}]
report v1_worst_us [expr {1e6 * [dict get $result v1_at]}]
report v2_difference_uv [expr {1e6 * [dict get $result v2_difference]}]
report v2_worst_us [expr {1e6 * [dict get $result v2_at]}]
report trtol [dict get $applied trial trtol]
report reltol_ppm [expr {1e6 * [dict get $applied trial reltol]}]
report reference_trtol [dict get $applied reference trtol]
report reference_reltol_ppm [expr {1e6 * [dict get $applied reference reltol]}]
foreach run $runs {
    set prefix [expr {$run eq "trial" ? "" : "reference_"}]
    report ${prefix}cpu_s_per_clock [expr {[dict get $applied $run seconds] / $runClocks}]
    report ${prefix}points_per_clock [expr {[dict get $applied $run points] / $runClocks}]
}
