# Usage: tclsh benches/plot_spectrum.tcl BITS_FILE PNG_FILE SNDR_DB
source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::sumwake::measure::*

lassign $argv bitsFile pngFile figure
if {$pngFile eq "" || ![string is double -strict $figure]} {
    error "usage: plot_spectrum.tcl BITS_FILE PNG_FILE SNDR_DB"
}
set handle [open $bitsFile r]
set samples [regexp -all -inline {\S+} [read $handle]]
close $handle
set count [llength $samples]

# SPECTRUM IN DBFS
# A full-scale sine puts (n/4)^2 into its Hann-windowed peak bin.
set power [power_spectrum $samples]
set fullScale [expr {($count / 4.0) ** 2}]
set dataFile [file rootname $pngFile].dat
set handle [open $dataFile w]
set k 0
foreach value $power {
    if {$k > 0} {
        puts $handle [format "%.6g %.3f" [expr {$k * 64000.0 / $count}] \
            [expr {10 * log10(max($value, 1e-30) / $fullScale)}]]
    }
    incr k
}
close $handle

# PLOT
set script [string map [list @png@ $pngFile @data@ $dataFile @sndr@ [format %.1f $figure] @n@ $count] {
set terminal pngcairo size 720,420 font ",10"
set output "@png@"
set logscale x
set xrange [10:32000]
set yrange [-160:10]
set grid
set xlabel "Frequency (Hz)"
set ylabel "Power (dBFS, Hann window)"
set title "sumwake whole loop on transistors, typical, @n@ samples: SNDR @sndr@ dB in 500 Hz"
set arrow from 500, graph 0 to 500, graph 1 nohead dashtype 2
plot "@data@" using 1:2 with lines notitle
}]
set handle [open "| gnuplot" w]
puts $handle $script
close $handle
file delete $dataFile
