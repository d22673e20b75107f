source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::sumwake::measure::*

set vdd [run_setting SIGNOFF_VDD]
set dvdd [run_setting SIGNOFF_DVDD]
set vectors [load_vectors [file join [run_folder] wakeup.dat] {clk pd ready y v1 v2 iavdd idvdd}]
dict for {name value} [wakeup_figures $vectors $vdd $dvdd 15.625e-6 256] {
    report $name $value
}
