# Runs every tests/*.test file in its own tclsh and sums the results.

# KNOWN MISSES
# Cases that fail today, by name. They still run and print, and do not fail
# the suite; each one has its reason beside it.
set knownMisses {}

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed 0
set broken {}

foreach testFile [lsort [glob -directory $here *.test]] {
    set output [exec [info nameofexecutable] $testFile 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $testFile]
        continue
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $knownMisses} {
            incr missed
            puts "known miss: $name"
        } else {
            incr failed
        }
    }
    if {$fail != [regexp -all -line {^==== \S+ FAILED$} $output]} {
        lappend broken [file tail $testFile]
    }
}

foreach name $broken {
    puts "no result from $name"
    incr failed
}
puts "tcltest: $passed passed, $failed failed"
if {$missed > 0} {
    puts "known misses that failed: $missed"
}
exit [expr {$failed > 0}]
