source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::sumwake::measure::*

# Switch controls: the first group is high while its switches conduct, the
# second low. The reset switches count too.
set on {rst p1 p1a p2 p2a hold dp dn}
set off {rstb p1b p1ab p2b p2ab holdb dpb dnb}

set vdd [run_setting SIGNOFF_VDD]
set dvdd [run_setting SIGNOFF_DVDD]
set vectors [load_vectors [file join [run_folder] modes.dat] \
    {clk pd ready rst rstb p1 p1b p1a p1ab p2 p2b p2a p2ab hold holdb dp dpb dn dnb}]
dict for {name value} [mode_figures $vectors $vdd $dvdd 15.625e-6 $on $off] {
    report $name $value
}
