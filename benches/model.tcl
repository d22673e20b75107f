package require Tcl 8.6
package provide sumwake::model 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] accuracy.tcl]

namespace eval ::sumwake::model {
    namespace export deck_text read_figures int1_gains int2_gains swing_limits \
        budget_share swing_margin capacitor_noise comparator_threshold loop_bracket loop_threshold search_steps search_text search_settings sampled_noise inband_noise inband_terms model_parameters \
        plusargs read_plusargs read_bits density_delta prepare_folder write_deck run_ngspice run_blocks \
        run_model block_decks
    variable here [file dirname [file normalize [info script]]]
}

# DECKS

# A block deck as signoff would run it: its title line, then the corner's
# header and the cells, then the rest of the deck. $ROOT stands for the
# project's root, as in the decks that signoff runs itself.
proc ::sumwake::model::deck_text {deck header netlist root {includes {}}} {
    if {![file readable $deck]} {
        error "model: no deck $deck"
    }
    set handle [open $deck r]
    set lines [split [read $handle] \n]
    close $handle
    set title [lindex $lines 0]
    if {$title eq "" || [string index $title 0] in {. *}} {
        error "model: $deck does not begin with a title line"
    }
    set text [list $title ".include $header" ".include $netlist"]
    foreach include $includes {
        lappend text ".include $include"
    }
    lappend text {*}[project_lines [lrange $lines 1 end] $root]
    return [join $text \n]
}

# Lines of a deck with $ROOT filled in. A project file that they include is
# written in its place, because ngspice does not fill in $ROOT inside it (the
# sequencer's d_cosim wrapper names its Icarus build so).
proc ::sumwake::model::project_lines {lines root {depth 0}} {
    if {$depth > 8} {
        error "model: project includes nest more than 8 deep"
    }
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            set path [file join $root $relative]
            if {![file readable $path]} {
                error "model: no included file $path"
            }
            set handle [open $path r]
            set included [split [read $handle] \n]
            close $handle
            lappend result "* from $relative" {*}[project_lines $included $root [expr {$depth + 1}]]
        } else {
            lappend result [string map [list {$ROOT} $root] $line]
        }
    }
    return $result
}

# Whole text of a file that must be there; what names it in the error.
proc ::sumwake::model::read_text {path what} {
    if {![file readable $path]} {
        error "model: no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Figures printed as "name = number" in an ngspice log. A name printed more
# than once keeps its last value. A name that is missing, or printed with
# something other than a number, is an error.
proc ::sumwake::model::read_figures {path names} {
    set text [read_text $path log]
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "model: $path prints no $name"
        }
        set value [lindex $found end]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model: $path prints $name = $value, not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# STEPS

# Step of int1 a clock at two inputs with the same reference: the step per
# volt of input is the gain, which carries the charge-transfer error.
proc ::sumwake::model::int1_gains {stepA stepB inputA inputB} {
    if {$inputA == $inputB} {
        error "model: int1 steps at one input give no gain"
    }
    set gain [expr {($stepB - $stepA) / ($inputB - $inputA)}]
    if {$gain <= 0.0} {
        error "model: int1 gain $gain is not positive"
    }
    return $gain
}

# Steps of int2 a clock: a and b at two inputs with one reference, c at a
# third input with the other reference. Each step is gain * input -
# dacGain * reference + offset, so a - b gives the gain and a - c the DAC
# gain. Inputs and references are in volts about vcm.
proc ::sumwake::model::int2_gains {stepA stepB stepC inputA inputB inputC referenceAB referenceC} {
    if {$inputA == $inputB || $referenceAB == $referenceC} {
        error "model: int2 steps do not separate its gain from its DAC gain"
    }
    set gain [expr {($stepA - $stepB) / ($inputA - $inputB)}]
    set dacGain [expr {($gain * ($inputA - $inputC) - ($stepA - $stepC)) / ($referenceAB - $referenceC)}]
    set offset [expr {$stepA - $gain * $inputA + $dacGain * $referenceAB}]
    return [dict create gain $gain dac_gain $dacGain offset $offset]
}

# OUTPUT SWING

# Output swing about vcm of an inverting amplifier of gain -1, from a dc
# sweep of its input. The swing ends on each side where the incremental gain
# has fallen from about 1 to the given share, taken over span volts of
# input (a share of 0.98 is an open-loop gain near 40 dB). The sweep must
# reach past both ends.
proc ::sumwake::model::swing_limits {inputs outputs vcm {share 0.98} {span 0.02}} {
    set count [llength $inputs]
    if {$count != [llength $outputs] || $count < 10} {
        error "model: swing sweep of $count inputs and [llength $outputs] outputs"
    }
    if {[lindex $inputs 0] > [lindex $inputs end]} {
        set inputs [lreverse $inputs]
        set outputs [lreverse $outputs]
    }
    set spacing [expr {([lindex $inputs end] - [lindex $inputs 0]) / ($count - 1)}]
    set reach [expr {max(1, int(round($span / $spacing / 2.0)))}]

    # start where the output is nearest vcm
    set middle 0
    set nearest Inf
    for {set i 0} {$i < $count} {incr i} {
        set distance [expr {abs([lindex $outputs $i] - $vcm)}]
        if {$distance < $nearest} {
            set nearest $distance
            set middle $i
        }
    }

    set limits {}
    foreach direction {1 -1} {
        set limit {}
        for {set i $middle} {$i - $reach >= 0 && $i + $reach < $count} {incr i $direction} {
            set rise [expr {[lindex $outputs [expr {$i + $reach}]] - [lindex $outputs [expr {$i - $reach}]]}]
            set run [expr {[lindex $inputs [expr {$i + $reach}]] - [lindex $inputs [expr {$i - $reach}]]}]
            if {-$rise / $run < $share} {
                set limit [expr {[lindex $outputs $i] - $vcm}]
                break
            }
        }
        if {$limit eq ""} {
            error "model: the sweep ends before the output leaves its linear range"
        }
        lappend limits $limit
    }
    lassign $limits first second
    if {$first * $second >= 0.0} {
        error "model: swing limits $first and $second do not lie either side of vcm"
    }
    return [list [expr {min($first, $second)}] [expr {max($first, $second)}]]
}

# Share of the ideal gain of the inverting amplifier at which op-amp 1's
# open-loop gain has fallen to what the charge-transfer budget needs. Without
# C3's correction a step of Cs over Ci loses (1 + Cs/Ci) / A, so the budget
# needs A = (1 + ratio) / error, and the amplifier of gain -1 (feedback
# factor 1/2) gives 1 / (1 + 2 / A).
proc ::sumwake::model::budget_share {error ratio} {
    if {$error <= 0.0 || $ratio <= 0.0} {
        error "model: no gain for a budget of $error at a ratio of $ratio"
    }
    set gain [expr {(1.0 + $ratio) / $error}]
    return [expr {1.0 / (1.0 + 2.0 / $gain)}]
}

# Room left between a settled peak distance from vcm and the nearer end of
# the swing, all in volts.
proc ::sumwake::model::swing_margin {settled low high} {
    foreach value [list $settled $low $high] {
        if {![string is double -strict $value]} {
            error "model: swing margin of '$settled' within '$low' to '$high'"
        }
    }
    if {$low >= 0.0 || $high <= 0.0} {
        error "model: swing limits $low and $high do not lie either side of vcm"
    }
    return [expr {min(-$low, $high) - abs($settled)}]
}

# COMPARATOR

# Decision threshold about vcm from y after a rising staircase of inputs
# (first + k step, in volts about vcm). y must go from low to high exactly
# once, and every level must lie within 10 % of a rail.
proc ::sumwake::model::comparator_threshold {levels first step vdd} {
    if {[llength $levels] < 2 || $step <= 0.0} {
        error "model: comparator staircase of [llength $levels] levels, step $step"
    }
    set bits {}
    foreach level $levels {
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "model: comparator output $level V is between the rails"
        }
        lappend bits [expr {$level > $vdd / 2}]
    }
    set changes 0
    set crossing {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        if {[lindex $bits $k] != [lindex $bits [expr {$k - 1}]]} {
            incr changes
            set crossing $k
        }
    }
    if {$changes != 1 || [lindex $bits 0] != 0} {
        error "model: comparator decisions $bits do not cross once from low to high"
    }
    return [expr {$first + ($crossing - 0.5) * $step}]
}

# Highest v2 with y low and lowest v2 with y high from the decisions of a
# search on v2 in int2's load: v2 about vcm at the end of phase 2 before
# each strobe, in volts, and y after it, in any order. Every reading with y
# low must lie below every reading with y high, and the gap between the two
# sides must be no wider than resolution.
proc ::sumwake::model::loop_bracket {inputs levels vdd resolution} {
    set count [llength $inputs]
    if {$count < 2 || $count != [llength $levels]} {
        error "model: comparator search of $count inputs and [llength $levels] decisions"
    }
    foreach value [concat $inputs $levels] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "model: comparator search holds '$value', not a number"
        }
    }

    set low {}
    set high {}
    foreach input $inputs level $levels {
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "model: comparator output $level V is between the rails"
        }
        if {$level > $vdd / 2} {
            lappend high $input
        } else {
            lappend low $input
        }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "model: every decision of the search is [expr {[llength $low] ? {low} : {high}}]"
    }
    set below [tcl::mathfunc::max {*}$low]
    set above [tcl::mathfunc::min {*}$high]
    if {$below >= $above} {
        error "model: y low at v2 = [format %.4g [expr {1e3 * $below}]] mV and high at\
            [format %.4g [expr {1e3 * $above}]] mV, so no one threshold splits the decisions"
    }
    if {$above - $below > $resolution} {
        error "model: the decisions leave [format %.3g [expr {1e3 * ($above - $below)}]] mV\
            between low and high, more than [format %.3g [expr {1e3 * $resolution}]] mV"
    }
    return [list $below $above]
}

# Decision threshold about vcm, the middle of the search's bracket.
proc ::sumwake::model::loop_threshold {bracket} {
    lassign $bracket below above
    return [expr {0.5 * ($below + $above)}]
}

# NOISE

# Rms noise a clock across each integrator's capacitors, in volts, from the
# .noise figures in uV.
proc ::sumwake::model::capacitor_noise {figures} {
    set int1 [dict create]
    set int2 [dict create]
    foreach name {cs c3 ci} {
        dict set int1 $name [expr {1e-6 * [dict get $figures int1_${name}_uv]}]
    }
    foreach name {cs cd c3 ci} {
        dict set int2 $name [expr {1e-6 * [dict get $figures int2_${name}_uv]}]
    }
    return [list $int1 $int2]
}

# Rms noise a clock referred to each integrator's input, in volts, from the
# .noise totals across its capacitors. Cs and C3 are sampled in phase 1 and
# count one to one. Cd2's charge enters as dacGain / gain of the input, and
# Ci's charge from phase 2, taken across Ci, as 1 / gain.
proc ::sumwake::model::sampled_noise {int1 int2 gain1 gain2 dacGain2} {
    foreach name {cs c3 ci} {
        if {![dict exists $int1 $name] || ![dict exists $int2 $name]} {
            error "model: noise of $name is missing"
        }
    }
    if {![dict exists $int2 cd]} {
        error "model: noise of cd is missing"
    }
    set first [expr {sqrt([dict get $int1 cs] ** 2 + [dict get $int1 c3] ** 2
        + ([dict get $int1 ci] / $gain1) ** 2)}]
    set second [expr {sqrt([dict get $int2 cs] ** 2 + ([dict get $int2 cd] * $dacGain2 / $gain2) ** 2
        + [dict get $int2 c3] ** 2 + ([dict get $int2 ci] / $gain2) ** 2)}]
    return [list $first $second]
}

# In-band rms noise referred to the input. Sampled white noise spreads evenly
# to half the clock, so the band holds 1 / osr of it. int2's noise reaches
# the input through 1 / int1, that is times |1 - 1/z| / gain1.
proc ::sumwake::model::inband_noise {noise1 noise2 gain1 osr} {
    if {$osr < 1 || $gain1 <= 0.0} {
        error "model: no band for osr $osr and gain $gain1"
    }
    set edge [expr {acos(-1.0) / $osr}]
    set shaped [expr {(2.0 * $edge - 2.0 * sin($edge)) / acos(-1.0)}]
    return [expr {sqrt($noise1 ** 2 / $osr + $noise2 ** 2 * $shaped / $gain1 ** 2)}]
}

# Each term of inband_noise on its own, in volts: int1's Cs, C3 and Ci
# (the last through 1 / gain1) and int2 as a whole.
proc ::sumwake::model::inband_terms {int1 int2 gain1 gain2 dacGain2 osr} {
    sampled_noise $int1 $int2 $gain1 $gain2 $dacGain2
    set silent [dict create cs 0.0 c3 0.0 ci 0.0]
    set second [lindex [sampled_noise $silent $int2 $gain1 $gain2 $dacGain2] 1]
    set terms [dict create int2 [inband_noise 0.0 $second $gain1 $osr]]
    foreach name {cs c3 ci} {
        set alone [dict create cs 0.0 c3 0.0 ci 0.0 $name [dict get $int1 $name]]
        dict set terms $name [inband_noise [lindex [sampled_noise $alone $int2 $gain1 $gain2 $dacGain2] 0] 0.0 $gain1 $osr]
    }
    return $terms
}

# PARAMETERS

# The model's parameters from the figures of the block decks, with the
# sources and levels that those decks apply.
proc ::sumwake::model::model_parameters {figures} {
    set gain1 [int1_gains [expr {1e-3 * [dict get $figures step1_a_mv]}] \
        [expr {1e-3 * [dict get $figures step1_b_mv]}] 0.35 0.05]
    set second [int2_gains [expr {1e-3 * [dict get $figures step2_a_mv]}] \
        [expr {1e-3 * [dict get $figures step2_b_mv]}] [expr {1e-3 * [dict get $figures step2_c_mv]}] \
        0.3 0.1 -0.3 0.4 -0.4]
    set gain2 [dict get $second gain]
    set dacGain2 [dict get $second dac_gain]

    # The finite-gain pole of a plain switched-capacitor integrator, gain / A.
    # C3 cancels most of it, so this bounds the leakage from above.
    set leak1 [expr {$gain1 / 10.0 ** ([dict get $figures opamp1_gain_db] / 20.0)}]
    set leak2 [expr {$gain2 / 10.0 ** ([dict get $figures opamp2_gain_db] / 20.0)}]

    lassign [capacitor_noise $figures] int1 int2
    lassign [sampled_noise $int1 $int2 $gain1 $gain2 $dacGain2] noise1 noise2

    return [dict create gain1 $gain1 leak1 $leak1 \
        offset1 [expr {1e-3 * [dict get $figures offset_mv]}] \
        gain2 $gain2 dac_gain2 $dacGain2 leak2 $leak2 \
        low1 [dict get $figures low1] high1 [dict get $figures high1] \
        low2 [dict get $figures low2] high2 [dict get $figures high2] \
        threshold [dict get $figures threshold] noise1 $noise1 noise2 $noise2]
}

proc ::sumwake::model::plusargs {parameters seed} {
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments [format "+sumwake_%s=%.9g" $name $value]
    }
    lappend arguments "+sumwake_seed=$seed"
    return $arguments
}

# Parameters back from a file of plusargs as the model bench writes them,
# one +sumwake_NAME=VALUE a line. The seed line is left out.
proc ::sumwake::model::read_plusargs {path} {
    if {![file readable $path]} {
        error "model: no parameter file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set parameters [dict create]
    foreach line $lines {
        if {![regexp {^\+sumwake_(\w+)=(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "model: $path: '$line' is not a parameter"
        }
        if {$name ne "seed"} {
            dict set parameters $name $value
        }
    }
    if {[dict size $parameters] == 0} {
        error "model: $path holds no parameter"
    }
    return $parameters
}

# RECORDS

# Bits written by the model's testbench, one 0 or 1 a line, count of them.
proc ::sumwake::model::read_bits {path count} {
    set bits [split [string trim [read_text $path "bit file"]] \n]
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "model: $path holds '$bit', not a bit"
        }
    }
    if {[llength $bits] != $count} {
        error "model: $path holds [llength $bits] bits, $count expected"
    }
    return $bits
}

proc ::sumwake::model::density_delta {transistors model} {
    foreach value [list $transistors $model] {
        if {![string is double -strict $value] || $value < 0.0 || $value > 1.0} {
            error "model: density $value is not a share"
        }
    }
    return [expr {abs($transistors - $model)}]
}

# RUNS

# The kit's start-up file beside the decks loads the device models (OSDI).
proc ::sumwake::model::prepare_folder {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "model: no kit start-up file $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
}

# Writes a deck into its run folder. ngspice lowercases a .model line except
# in a file= parameter, so a d_cosim sim_args path with capitals in it names
# no file, and the co-simulation then waits for ever instead of failing. The
# file that each sim_args names first is copied into the run folder under its
# own name in lower case, and the deck names the copy.
proc ::sumwake::model::write_deck {path text} {
    set folder [file dirname $path]
    set copies [dict create]
    set written {}
    while {[regexp -indices {sim_args\s*=\s*\[\s*"([^"]*)"} $text -> name]} {
        lassign $name from to
        set file [string range $text $from $to]
        if {[file pathtype $file] ne "absolute"} {
            error "model: co-simulation file $file is not an absolute path"
        }
        if {![file readable $file]} {
            error "model: no co-simulation file $file"
        }
        set copy [string tolower [file tail $file]]
        if {[dict exists $copies $copy] && [dict get $copies $copy] ne $file} {
            error "model: co-simulation files [dict get $copies $copy] and $file share the name $copy"
        }
        dict set copies $copy $file
        file copy -force $file [file join $folder $copy]
        append written [string range $text 0 [expr {$from - 1}]] ./$copy
        set text [string range $text [expr {$to + 1}] end]
    }
    set handle [open $path w]
    puts $handle $written$text
    close $handle
}

# Runs one ngspice deck in folder and returns the path of its log. ngspice
# can end with status 0 after an error, so its log is searched too.
proc ::sumwake::model::run_ngspice {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_deck $deck $text
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$status} {
        error "model: ngspice $name failed: $message (see $log)"
    }
    set output [read_text $log log]
    foreach pattern {{^Error} {simulation\(s\) aborted} {Timestep too small} {doAnalyses: }
            {Unable to open} {mismatched XSPICE}} {
        if {[regexp -line -nocase $pattern $output]} {
            error "model: ngspice $name reports an error (see $log)"
        }
    }
    return $log
}

# The block decks the model reads, each with the figures it must print.
proc ::sumwake::model::block_decks {} {
    variable here
    return [list \
        steps [file join $here model steps.sp] {step1_a_mv step1_b_mv step2_a_mv step2_b_mv step2_c_mv} \
        offset [file join $here int1_offset.sp] {offset_mv} \
        swing [file join $here model swing.sp] {opamp1_gain_db opamp2_gain_db} \
        comparator [file join $here model comp.sp] [lmap k [lseq 17] {string cat comp_y_$k}] \
        noise [file join $here model noise.sp] {int1_cs_uv int1_c3_uv int1_ci_uv int2_cs_uv int2_cd_uv int2_c3_uv int2_ci_uv}]
}

proc ::sumwake::model::lseq {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values $k
    }
    return $values
}

# Search steps of v2, the first one and then halving down to floor, one a
# decision but the last. The steps after a high decision come out about
# 0.1 mV short, so a step much below that no longer moves v2 and the search
# stalls instead of closing on the threshold.
proc ::sumwake::model::search_steps {first count {floor 0.0}} {
    if {$first <= 0.0 || $count < 2 || $floor < 0.0} {
        error "model: no search of $count decisions from a step of $first"
    }
    set steps {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend steps [expr {max($first / 2.0 ** $k, $floor)}]
    }
    return $steps
}

# Lines of the search's file for comp_loop.sp. int2 steps by gain * v1 -
# dacGain * 0.4 V * s + offset, with s = 1 for y high and -1 for y low, so
# v1 about vcm = (s (dacGain * 0.4 V - delta) - offset) / gain makes the step
# -s delta. delta is 0 in clock 0 and step k in clock 1 + k, changed in the
# middle of the phase 2 ahead of it.
proc ::sumwake::model::search_text {gain dacGain offset vdd count first period {floor 0.0}} {
    if {$gain <= 0.0 || $dacGain <= 0.0} {
        error "model: no search from an int2 gain of $gain and a DAC gain of $dacGain"
    }
    set points [list 0 0]
    set clock 1
    foreach step [search_steps $first $count $floor] {
        set change [expr {($clock - 0.25) * $period}]
        lappend points [format %.9g $change] [lindex $points end] \
            [format %.9g [expr {$change + 20e-9}]] [format %.9g $step]
        incr clock
    }
    return [join [list \
        ".param count=$count" \
        "vdelta delta 0 pwl([join $points { }])" \
        [format "bv1 v1src 0 v=%.9g + ((2*v(y)/%.9g - 1)*(%.9g - v(delta)) - %.9g)/%.9g" \
            [expr {$vdd / 2}] $vdd [expr {$dacGain * 0.4}] $offset $gain]] \n]
}

# The search of v2 about vcm: first step, decisions, and the widest gap
# between low and high decisions that a threshold may be read from.
proc ::sumwake::model::search_settings {} {
    return [dict create first 4e-3 count 9 floor 0.25e-3 resolution 0.4e-3]
}

# Runs the comparator in int2's load through the search and returns the
# bracket of its threshold about vcm and the reltol that ngspice applied.
proc ::sumwake::model::run_loop_threshold {folder header netlist root vdd second} {
    variable here
    set search [search_settings]
    set count [dict get $search count]
    set handle [open [file join $folder comp_loop_search.spice] w]
    puts $handle [search_text [dict get $second gain] [dict get $second dac_gain] [dict get $second offset] \
        $vdd $count [dict get $search first] 15.625e-6 [dict get $search floor]]
    close $handle

    set log [run_ngspice $folder comp_loop [deck_text [file join $here model comp_loop.sp] $header $netlist $root]]
    set names [concat [lmap k [lseq $count] {string cat comp_v2_$k}] [lmap k [lseq $count] {string cat comp_loop_y_$k}]]
    set figures [read_figures $log $names]
    set inputs [lmap k [lseq $count] {expr {1e-3 * [dict get $figures comp_v2_$k]}}]
    set levels [lmap k [lseq $count] {dict get $figures comp_loop_y_$k}]
    set reltol [dict get [::sumwake::accuracy::applied_tolerances [read_text $log log]] reltol]
    if {$reltol > 1e-5} {
        error "model: the comparator's search ran at reltol $reltol, above the deck's 1e-5"
    }
    return [list [loop_bracket $inputs $levels $vdd [dict get $search resolution]] $reltol]
}

# Runs every block deck at this corner through signoff's header and cells,
# and returns the model's parameters and the figures they came from.
proc ::sumwake::model::run_blocks {folder header netlist root vdd} {
    prepare_folder $folder
    set figures [dict create]
    foreach {name deck names} [block_decks] {
        set log [run_ngspice $folder $name [deck_text $deck $header $netlist $root]]
        set figures [dict merge $figures [read_figures $log $names]]
    }

    set rows [::sumwake::measure::read_table [file join $folder swing.dat] 3]
    set inputs [::sumwake::measure::column $rows 0]
    # op-amp 1 within the 0.2 % charge-transfer row at b1 = 1/4; op-amp 2
    # sits behind int1's gain, so 40 dB is ample there
    set share1 [budget_share 0.002 0.25]
    lassign [swing_limits $inputs [::sumwake::measure::column $rows 1] [expr {$vdd / 2}] $share1] low1 high1
    lassign [swing_limits $inputs [::sumwake::measure::column $rows 2] [expr {$vdd / 2}]] low2 high2
    dict set figures low1 $low1
    dict set figures high1 $high1
    dict set figures low2 $low2
    dict set figures high2 $high2

    set levels [lmap k [lseq 17] {dict get $figures comp_y_$k}]
    dict set figures threshold_alone [comparator_threshold $levels -8e-3 1e-3 $vdd]

    set second [int2_gains [expr {1e-3 * [dict get $figures step2_a_mv]}] \
        [expr {1e-3 * [dict get $figures step2_b_mv]}] [expr {1e-3 * [dict get $figures step2_c_mv]}] \
        0.3 0.1 -0.3 0.4 -0.4]
    lassign [run_loop_threshold $folder $header $netlist $root $vdd $second] bracket reltol
    dict set figures threshold [loop_threshold $bracket]
    dict set figures threshold_gap [expr {[lindex $bracket 1] - [lindex $bracket 0]}]
    dict set figures threshold_reltol $reltol
    return [list [model_parameters $figures] $figures]
}

# Builds the model and its testbench in folder, runs it and returns the bits.
proc ::sumwake::model::run_model {folder root parameters seed vdd amplitude frequency settle samples {phase 0.0}} {
    set build [file join $folder model.vvp]
    set sources [lmap file {model/sumwake_model_tb.sv model/sumwake_model.sv rtl/sumwake_seq.sv} {
        file join $root $file
    }]
    if {[catch {exec iverilog -g2012 -o $build {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    set bitsPath [file join $folder bits_[clock microseconds].txt]
    set arguments [concat [plusargs $parameters $seed] [list +vdd=$vdd +amplitude=$amplitude \
        +frequency=$frequency +phase=$phase +settle=$settle +samples=$samples +bits=$bitsPath]]
    if {[catch {exec vvp -n $build {*}$arguments 2>@1} message]} {
        error "model: vvp failed: $message"
    }
    if {![regexp {ready_edges = (\d+)} $message -> edges]} {
        error "model: the model's testbench did not finish: $message"
    }
    set bits [read_bits $bitsPath $samples]
    file delete $bitsPath
    return [list $bits $edges]
}
