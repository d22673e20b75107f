namespace eval ::sumwake::flow {
    namespace export route_violations antenna_violations drc_items density_rule slacks worst
}

proc ::sumwake::flow::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# DETAILED ROUTE
# The router writes one "violation type:" record for each violation and an
# empty report when there is none.
proc ::sumwake::flow::route_violations {path} {
    set text [read_text $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path holds no violation records but is not empty"
    }
    return $count
}

# ANTENNAS
# check_antennas prints a net and a pin count. Both must be there.
proc ::sumwake::flow::antenna_violations {text} {
    if {![regexp {ANT-0002\]\s+Found\s+(\d+)\s+net violations} $text -> nets]
            || ![regexp {ANT-0001\]\s+Found\s+(\d+)\s+pin violations} $text -> pins]} {
        error "no antenna counts in the check's output"
    }
    return [expr {$nets + $pins}]
}

# KLAYOUT DRC
# One {rule description} pair for each item of the report database.
proc ::sumwake::flow::drc_items {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>} $text]} {
        error "$path is not a whole KLayout report database"
    }
    set parts [split [string map {<item> \x01} $text] \x01]
    set descriptions [dict create]
    foreach {-> name description} [regexp -all -inline {<name>([^<]*)</name>\s*<description>([^<]*)</description>} [lindex $parts 0]] {
        dict set descriptions $name $description
    }
    set items {}
    foreach part [lrange $parts 1 end] {
        if {![regexp {<category>'?([^<']+)'?</category>} $part -> rule]} {
            error "an item in $path has no rule"
        }
        if {![dict exists $descriptions $rule]} {
            error "rule $rule in $path is not described"
        }
        lappend items [list $rule [dict get $descriptions $rule]]
    }
    return $items
}

# Global density and coverage rules hold over the chip after its fill, so
# they are counted apart from the rules that a block must meet by itself.
proc ::sumwake::flow::density_rule {description} {
    regexp -nocase {density|coverage ratio} $description
}

# TIMING
# Lines "slack CORNER setup|hold VALUE" from sta.tcl, one of each for every
# corner asked for. INF means the check found no constrained path.
proc ::sumwake::flow::slacks {text corners} {
    set found [dict create]
    foreach {-> corner check value} [regexp -all -inline -line {^slack (\S+) (setup|hold) (\S+)$} $text] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "slack $corner $check is $value"
        }
        dict set found $corner $check $value
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $found $corner $check]} {
                error "no $check slack at corner $corner"
            }
        }
    }
    return $found
}

proc ::sumwake::flow::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [tcl::mathfunc::min {*}$values]
}
