# Usage: tclsh scripts/plot_wakeup.tcl WAKEUP_DAT PNG_FILE TITLE
source [file join [file dirname [file normalize [info script]]] plots.tcl]
namespace import ::sumwake::plots::*

lassign $argv dataPath pngPath title
if {[llength $argv] != 3 || $title eq ""} {
    error "usage: plot_wakeup.tcl WAKEUP_DAT PNG_FILE TITLE"
}
set period 15.625e-6

# WINDOW
# One clock ahead of the release to six clocks after ready.
set vectors [::sumwake::measure::load_vectors $dataPath [::sumwake::measure::wakeup_columns]]
set window [wakeup_window $vectors $period 1 6]
set rows [wakeup_rows $vectors $window]
set readyUs [expr {1e6 * ([dict get $window ready] - [dict get $window release])}]

set plotData [file rootname $pngPath].dat
set handle [open $plotData w]
foreach row $rows {
    puts $handle [format "%.4f %.4f %.4f %.4f %.4f %.2f %.2f" {*}$row]
}
close $handle

# PLOT
# Logic traces are stacked 1.5 apart in the upper panel.
set script [string map [list @png@ $pngPath @data@ $plotData @title@ $title \
        @ready@ [format %.2f $readyUs] @from@ [lindex $rows 0 0] @to@ [lindex $rows end 0]] {
set terminal pngcairo noenhanced size 760,520 font ",10"
set output "@png@"
set multiplot layout 2,1 title "@title@"
set xrange [@from@:@to@]
set grid xtics
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dashtype 2
set arrow 2 from @ready@, graph 0 to @ready@, graph 1 nohead dashtype 2
set lmargin 10
set tmargin 2
set ytics ("y" 0.5, "ready" 2.0, "pd" 3.5, "clk" 5.0)
set yrange [-0.3:6.3]
unset xlabel
set format x ""
plot "@data@" using 1:($5 + 0.0) with lines lc rgb "#1f77b4" notitle, \
     "" using 1:($4 + 1.5) with lines lc rgb "#d62728" notitle, \
     "" using 1:($3 + 3.0) with lines lc rgb "#2ca02c" notitle, \
     "" using 1:($2 + 4.5) with lines lc rgb "#555555" notitle
set ytics auto
set autoscale y
set format x "%g"
set grid ytics
set xlabel "Time after pd release (us); dashed: release and ready"
set ylabel "mV about vcm"
plot "@data@" using 1:6 with lines lc rgb "#9467bd" title "v1", \
     "" using 1:7 with lines lc rgb "#ff7f0e" title "v2"
unset multiplot
}]
run_gnuplot $script $pngPath
file delete $plotData
puts [format "ready %.2f us after release" $readyUs]
