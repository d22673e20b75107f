# Usage: tclsh benches/plot_spectrum.tcl BITS_FILE PNG_FILE SNDR_DB ?TITLE?
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts plots.tcl]
namespace import ::sumwake::measure::*
namespace import ::sumwake::plots::run_gnuplot

lassign $argv bitsFile pngFile figure title
if {$pngFile eq "" || ![string is double -strict $figure] || [llength $argv] > 4} {
    error "usage: plot_spectrum.tcl BITS_FILE PNG_FILE SNDR_DB ?TITLE?"
}
if {$title eq ""} {
    set title "sumwake whole loop on transistors, typical"
}
set handle [open $bitsFile r]
set samples [regexp -all -inline {\S+} [read $handle]]
close $handle
foreach sample $samples {
    if {![string is double -strict $sample]} {
        error "plot_spectrum: $bitsFile holds '$sample', not a sample"
    }
}
set count [llength $samples]

# SPECTRUM IN DBFS
set dataFile [file rootname $pngFile].dat
set handle [open $dataFile w]
foreach row [spectrum_dbfs $samples 64000.0] {
    puts $handle [format "%.6g %.3f" {*}$row]
}
close $handle

# PLOT
set script [string map [list @png@ $pngFile @data@ $dataFile @sndr@ [format %.1f $figure] @n@ $count \
        @title@ $title] {
set terminal pngcairo noenhanced size 720,420 font ",10"
set output "@png@"
set logscale x
set xrange [10:32000]
set yrange [-160:10]
set grid
set xlabel "Frequency (Hz)"
set ylabel "Power (dBFS, Hann window)"
set title "@title@, @n@ samples: SNDR @sndr@ dB in 500 Hz"
set arrow from 500, graph 0 to 500, graph 1 nohead dashtype 2
plot "@data@" using 1:2 with lines notitle
}]
run_gnuplot $script $pngFile
file delete $dataFile
