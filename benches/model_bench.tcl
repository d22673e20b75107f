source [file join [file dirname [file normalize [info script]]] model.tcl]
namespace import ::sumwake::model::*
namespace import ::sumwake::measure::report ::sumwake::measure::run_setting \
    ::sumwake::measure::run_folder ::sumwake::measure::sndr

# RECORD
# 25 periods in 8192 samples at 64 kHz, a coherent sine at 195.3 Hz, after
# 256 clocks of settling from ready. The seed is fixed.
set osr 64
set samples 8192
set signalBin 25
set frequency [expr {$signalBin * 64e3 / $samples}]

if {[catch {
    set folder [run_folder]
    set vdd [run_setting SIGNOFF_VDD]
    lassign [run_blocks $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [pwd] $vdd] \
        parameters figures

    set handle [open [file join $folder model.args] w]
    puts $handle [join [plusargs $parameters 1] \n]
    close $handle

    lassign [run_model $folder [pwd] $parameters 1 $vdd 0.2 $frequency 256 $samples] bits edges
    set sndrFigure [sndr [lmap bit $bits {expr {2.0 * $bit - 1.0}}] $signalBin $osr]
    set noise [inband_noise [dict get $parameters noise1] [dict get $parameters noise2] \
        [dict get $parameters gain1] $osr]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# FIGURES
report sndr_db $sndrFigure
report noise_uv [expr {1e6 * $noise}]
puts "note: noise_uv is the in-band input-referred rms noise estimated from .noise of both integrators in both phase states, not simulated"
report model_ready_cycles $edges
report cte1_pct [expr {100.0 * (0.25 - [dict get $parameters gain1]) / 0.25}]
report gain2 [dict get $parameters gain2]
report dac_gain2 [dict get $parameters dac_gain2]
report offset1_mv [expr {1e3 * [dict get $parameters offset1]}]
report threshold_mv [expr {1e3 * [dict get $parameters threshold]}]
foreach name {low1 high1 low2 high2} {
    report swing_${name}_mv [expr {1e3 * [dict get $parameters $name]}]
}
report noise1_uv [expr {1e6 * [dict get $parameters noise1]}]
report noise2_uv [expr {1e6 * [dict get $parameters noise2]}]
