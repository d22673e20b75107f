package require Tcl 8.6
package provide sumwake::record 1.0

source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] accuracy.tcl]

namespace eval ::sumwake::record {
    namespace export read_raw raw_column raw_row raw_time segment_stop applied_options \
        state_lines restart_index grid_index grid_figures source_timing run_segment \
        write_columns analysis_seconds input_case record_options record_end amplitude_text
}

# RAW FILES

# Reads an ngspice binary raw file of one real plot, as written by `write`
# with filetype=binary. The values stay packed and are unpacked by column
# or by row, because a segment of the record holds about a thousand vectors.
proc ::sumwake::record::read_raw {path} {
    if {![file readable $path]} {
        error "record: no raw file $path"
    }
    set handle [open $path rb]
    set header {}
    while {1} {
        if {[gets $handle line] < 0} {
            close $handle
            error "record: $path ends inside its header"
        }
        if {$line eq "Binary:"} {
            break
        }
        lappend header $line
    }
    set data [read $handle]
    close $handle

    set count {}
    set points {}
    set flags {}
    set names {}
    set inVariables 0
    foreach line $header {
        if {$inVariables} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 3 || ![string is integer -strict [lindex $fields 0]]} {
                error "record: $path: unreadable variable line: $line"
            }
            lappend names [lindex $fields 1]
            continue
        }
        regexp {^No\. Variables:\s*(\S+)} $line -> count
        regexp {^No\. Points:\s*(\S+)} $line -> points
        regexp {^Flags:\s*(.*)$} $line -> flags
        if {$line eq "Variables:"} {
            set inVariables 1
        }
    }
    if {![string is integer -strict $count] || ![string is integer -strict $points]} {
        error "record: $path gives no count of variables or points"
    }
    if {[string trim $flags] ne "real"} {
        error "record: $path holds a plot with flags '$flags', not a real one"
    }
    if {[llength $names] != $count} {
        error "record: $path lists [llength $names] variables against $count"
    }
    if {[lindex $names 0] ne "time"} {
        error "record: $path does not begin with time"
    }
    if {[string length $data] != 8 * $count * $points} {
        error "record: $path holds [string length $data] bytes of values, [expr {8 * $count * $points}] expected"
    }
    set index [dict create]
    set k 0
    foreach name $names {
        dict set index $name $k
        incr k
    }
    return [dict create names $names index $index points $points data $data path $path]
}

proc ::sumwake::record::raw_column {raw name} {
    if {![dict exists $raw index $name]} {
        error "record: [dict get $raw path] holds no vector $name"
    }
    set column [dict get $raw index $name]
    set width [llength [dict get $raw names]]
    set data [dict get $raw data]
    set values {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        binary scan $data @[expr {8 * ($point * $width + $column)}]q value
        lappend values $value
    }
    return $values
}

proc ::sumwake::record::raw_row {raw point} {
    if {$point < 0 || $point >= [dict get $raw points]} {
        error "record: [dict get $raw path] has no point $point"
    }
    set width [llength [dict get $raw names]]
    binary scan [dict get $raw data] @[expr {8 * $point * $width}]q$width values
    return $values
}

proc ::sumwake::record::raw_time {raw} {
    return [raw_column $raw time]
}

# LOGS

# Whether a segment's log shows the solver's stop, and any other error,
# which no restart may pass. After the stop ngspice goes on with the
# control block and reports the aborted `run` as an empty netlist.
proc ::sumwake::record::segment_stop {log} {
    set stopped [regexp -line {Timestep too small} $log]
    set followOn {Timestep too small|simulation\(s\) aborted|^doAnalyses:}
    if {$stopped} {
        append followOn {|^Error: incomplete or empty netlist|or no ".plot", ".print", or ".fourier" lines|^no simulations run}
    }
    foreach line [split [string map {\r \n} $log] \n] {
        if {[regexp $followOn [string trim $line]]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y(?!\s*=)|Unable to open|mismatched XSPICE|IC on non-existent node|^Undefined parameter} $line]} {
            error "record: segment log reports: [string trim $line]"
        }
    }
    return $stopped
}

# Tolerances ngspice applied in a segment, from the `option` listing its
# deck prints after the transient: trtol and reltol as the accuracy target
# reads them, and chgtol, each given once.
proc ::sumwake::record::applied_options {log} {
    set applied [::sumwake::accuracy::applied_tolerances $log]
    set found [regexp -all -inline -line {^\s*chgtol\s+\(charge\)\s*=\s*(\S+)\s*$} $log]
    if {[llength $found] != 2 || ![::sumwake::accuracy::positive [lindex $found 1]]} {
        error "record: segment log gives no single chgtol"
    }
    dict set applied chgtol [expr {double([lindex $found 1])}]
    return $applied
}

# SEGMENT RUNS

# Runs one segment deck in its own folder and returns its log and raw file.
proc ::sumwake::record::run_segment {folder number deck header netlist root cells parameters state} {
    if {![dict exists $parameters amplitude]} {
        error "record: the segment's parameters give no amplitude"
    }
    set text [amplitude_text [::sumwake::model::deck_text $deck $header $netlist $root [list $cells]] \
        [dict get $parameters amplitude]]
    set here [file join $folder [format segment_%02d $number]]
    file mkdir $here
    ::sumwake::model::prepare_folder $here
    set handle [open [file join $here segment.spice] w]
    foreach {name value} [dict remove $parameters amplitude] {
        puts $handle [format ".param %s=%.15g" $name $value]
    }
    foreach line $state {
        puts $handle $line
    }
    close $handle
    ::sumwake::model::write_deck [file join $here segment.sp] $text
    set previous [pwd]
    cd $here
    set status [catch {exec ngspice -b segment.sp >& segment.log} message]
    cd $previous
    set log [::sumwake::model::read_text [file join $here segment.log] log]
    if {$status && ![regexp {Timestep too small} $log]} {
        error "ngspice ended with '$message' (see [file join $here segment.log])"
    }
    return [list $here $log [file join $here segment.raw]]
}

# Deck text with the sine's amplitude written in as a number. Passed as a
# parameter, 0.2 reaches ngspice as 2.000000000000000e-01, which it reads
# one ulp below the literal 0.2 of the loop_tt deck, and that alone moved
# the time steps from the release on.
proc ::sumwake::record::amplitude_text {text amplitude} {
    set count [regexp -all {\$AMPLITUDE} $text]
    if {$count != 1} {
        error "record: the deck holds \$AMPLITUDE $count times, not once"
    }
    if {![string is double -strict $amplitude] || $amplitude < 0} {
        error "record: no amplitude $amplitude"
    }
    return [string map [list {$AMPLITUDE} [format %.15g $amplitude]] $text]
}

# The record's grid columns, written as each segment ends, so a record cut
# short keeps what it ran.
proc ::sumwake::record::write_columns {path columns append} {
    set handle [open $path [expr {$append ? "a" : "w"}]]
    foreach time [dict get $columns time] ready [dict get $columns ready] y [dict get $columns y] \
            v1 [dict get $columns v1] v2 [dict get $columns v2] vcm [dict get $columns vcm] {
        puts $handle [format "%.12e %.6e %.6e %.9e %.9e %.9e" $time $ready $y $v1 $v2 $vcm]
    }
    close $handle
}

proc ::sumwake::record::analysis_seconds {log} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        error "a segment log gives no analysis time"
    }
    return $seconds
}

# RESTART STATE

# .ic lines for every named node of a raw row, less those that sources
# drive (an .ic there would fight the source) and those in excluded
# instances, whose state the restarted deck sets itself.
proc ::sumwake::record::state_lines {names values driven excluded} {
    set lines {}
    foreach name $names value $values {
        if {![regexp {^v\((.+)\)$} $name -> node]} {
            continue
        }
        if {[string first # $node] >= 0 || $node in $driven} {
            continue
        }
        set skip 0
        foreach instance $excluded {
            if {[string match "$instance.*" $node]} {
                set skip 1
            }
        }
        if {$skip} continue
        if {![string is double -strict $value] || $value != $value} {
            error "record: node $node holds $value"
        }
        lappend lines [format ".ic v(%s)=%.12g" $node $value]
    }
    if {[llength $lines] == 0} {
        error "record: the state holds no node"
    }
    return $lines
}

# GRID

# The decks write every vector on a grid of grid seconds (.option interp),
# slots points a clock, with the clock edges lead seconds after the points
# of slot 0. Index of a grid time.
proc ::sumwake::record::grid_index {time grid} {
    set index [expr {round($time / $grid)}]
    if {abs($time - $index * $grid) > 1e-6 * $grid} {
        error "record: $time s lies off the output grid of $grid s"
    }
    return $index
}

# Last point at or before stop that falls in the state slot: the instant a
# stopped segment restarts from.
proc ::sumwake::record::restart_index {times stop grid slots slot} {
    set chosen -1
    set k 0
    foreach time $times {
        if {$time <= $stop && [grid_index $time $grid] % $slots == $slot} {
            set chosen $k
        }
        incr k
    }
    return $chosen
}

# Clock and sine of a segment that starts at start seconds of the record:
# the delay of the first rising clock edge and the sine's phase in degrees.
proc ::sumwake::record::source_timing {start period lead frequency} {
    set cycles [expr {($start - $lead) / $period}]
    set next [expr {ceil($cycles - 1e-9)}]
    set delay [expr {$next * $period + $lead - $start}]
    set turns [expr {$frequency * $start}]
    set phase [expr {360.0 * ($turns - floor($turns))}]
    return [list $delay $phase]
}

# OPTIONS

# Inputs by case, as the amplitude of the sine and the offset of its centre
# from vcm in volts. Case 0 is the 0.2 V sine of the loop_tt record, cases 1
# to 4 those of make loop-inputs. signoff gives the case as a real (3.0).
proc ::sumwake::record::input_case {case} {
    set cases {0 {0.2 0.0} 1 {0.02 0.0} 2 {0.35 0.0} 3 {0.0 0.0} 4 {0.0 -0.35}}
    if {![string is double -strict $case] || $case != floor($case)
            || ![dict exists $cases [expr {int($case)}]]} {
        error "record: no input case $case"
    }
    return [dict get $cases [expr {int($case)}]]
}

# The runner's options over their defaults. -settle and -clocks may be 0,
# and -clocks 0 ends the record with its last bit. -sndr is 0 or 1.
proc ::sumwake::record::record_options {arguments} {
    set options [dict create -samples 2048 -settle 64 -periods 7 -osr 64 -chunk 256 -first 63 \
        -clocks 0 -sndr 1 -case 0]
    if {[llength $arguments] % 2} {
        error "record: an option without its value in '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "record: no option $name"
        }
        switch -- $name {
            -case {
                input_case $value
                set value [expr {int($value)}]
            }
            -sndr {
                if {$value ni {0 1}} {
                    error "record: -sndr is 0 or 1, not $value"
                }
            }
            default {
                set least [expr {$name in {-settle -clocks} ? 0 : 1}]
                if {![string is integer -strict $value] || $value < $least} {
                    error "record: bad option $name $value"
                }
            }
        }
        dict set options $name $value
    }
    return $options
}

# End of the record in seconds, at slot 6 of its last clock. That clock is
# the one of the last bit, or clocks - 1 where the record has a length of
# its own, which must hold every bit.
proc ::sumwake::record::record_end {readyClock settle samples clocks period} {
    set last [expr {$readyClock + $settle + $samples - 1}]
    if {$clocks > 0} {
        if {$last > $clocks - 1} {
            error "record: the last bit falls in clock $last, past the record's $clocks clocks"
        }
        set last [expr {$clocks - 1}]
    }
    return [expr {($last + 0.75) * $period}]
}

# FIGURES

# Figures of the whole record from its grid columns (time, ready, y, v1,
# v2, vcm, as dict keys, every point on the grid): the bits from settle
# clocks after ready on, their density and SNDR, the decisions and the
# settled swing up to clock last (by default that of the last bit), and the
# rising clock edges in the record. Slot 0 lies lead before the rising edge
# (v2 as the comparator sees it settled), slot bitSlot in phase 1 after the
# decision, slots 0 and slots / 2 at the ends of the phases.
proc ::sumwake::record::grid_figures {columns vdd grid slots bitSlot settle count signalBin osr {last {}} {spectrum 1}} {
    set times [dict get $columns time]
    foreach name {ready y v1 v2 vcm} {
        if {[llength [dict get $columns $name]] != [llength $times]} {
            error "record: column $name has [llength [dict get $columns $name]] points against [llength $times]"
        }
    }
    set byIndex [dict create]
    set k 0
    foreach time $times {
        set index [grid_index $time $grid]
        if {[dict exists $byIndex $index]} {
            error "record: grid point $index appears twice"
        }
        dict set byIndex $index $k
        incr k
    }

    # READY
    set readyClock {}
    set k 0
    foreach time $times level [dict get $columns ready] {
        if {$level > $vdd / 2} {
            set readyClock [expr {int(ceil(double([grid_index $time $grid]) / $slots)) - 1}]
            break
        }
        incr k
    }
    if {$readyClock eq ""} {
        error "record: ready never rises"
    }
    set first [expr {$readyClock + $settle}]
    if {$last eq ""} {
        set last [expr {$first + $count - 1}]
    }
    if {$last < $first + $count - 1} {
        error "record: decisions end at clock $last, before the last bit at clock [expr {$first + $count - 1}]"
    }

    # BITS AND DECISIONS
    set value [list apply {{columns byIndex name index} {
        if {![dict exists $byIndex $index]} {
            error "record: the record has no point at grid index $index"
        }
        lindex [dict get $columns $name] [dict get $byIndex $index]
    }}]
    set samples {}
    set counts [dict create strobes 0 undecided 0 wrong 0 near 0]
    set deadband [::sumwake::measure::deadband]
    for {set clock $first} {$clock <= $last} {incr clock} {
        set base [expr {$clock * $slots}]
        set level [{*}$value $columns $byIndex y [expr {$base + $bitSlot}]]
        set difference [expr {[{*}$value $columns $byIndex v2 $base] - [{*}$value $columns $byIndex vcm $base]}]
        dict incr counts strobes
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            dict incr counts undecided
        } elseif {abs($difference) < $deadband} {
            dict incr counts near
        } elseif {($level > $vdd / 2) != ($difference > 0)} {
            dict incr counts wrong
        }
        if {$clock < $first + $count} {
            lappend samples [expr {$level > $vdd / 2 ? 1.0 : -1.0}]
        }
    }
    set ones [llength [lsearch -all -exact -real $samples 1.0]]
    set figures [dict create ready_clock $readyClock density [expr {double($ones) / $count}]]

    # CLOCKS
    # A rising edge counts where the point after it, slot 1 of its clock, is
    # in the record. The point before the first edge is the start at time 0,
    # which ngspice does not write on the grid.
    set edges 0
    foreach index [dict keys $byIndex] {
        if {$index % $slots == 1} {
            incr edges
        }
    }
    dict set figures clocks $edges
    if {$spectrum} {
        dict set figures sndr_db [::sumwake::measure::sndr $samples $signalBin $osr]
    }
    dict for {name number} $counts {
        dict set figures decisions_$name $number
    }

    # SETTLED SWING
    foreach name {v1 v2} {
        set peak 0.0
        for {set clock $readyClock} {$clock <= $last} {incr clock} {
            foreach slot [list 0 [expr {$slots / 2}]] {
                set index [expr {$clock * $slots + $slot}]
                set excursion [expr {abs([{*}$value $columns $byIndex $name $index] - [{*}$value $columns $byIndex vcm $index])}]
                set peak [expr {max($peak, $excursion)}]
            }
        }
        dict set figures ${name}_settled_mv [expr {1e3 * $peak}]
    }
    return [list $figures $samples]
}
