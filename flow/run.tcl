set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow figures.tcl]
namespace import ::sumwake::flow::*

set flowHome [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set work [file join $root build flow]
set design ihp-sg13g2/sumwake_seq/base
set results $work/results/$design
set reports $work/reports/$design
set libraries $flowHome/platforms/ihp-sg13g2/lib
set corners [dict create \
    slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib]

# STOCK FLOW
file delete -force $work
file mkdir $work
set env(SEQ_ROOT) $root
exec make -C $flowHome DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1 \
    finish drc >& $work/flow.log

# KIT DECKS
# The kit's own rule and antenna decks on the final GDS, with the settings of
# its LibreLane configuration, beside the stock flow's minimal deck.
set decks $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc
foreach {name deck} [list kit_drc $decks/ihp-sg13g2.drc kit_antenna $decks/rule_decks/antenna.drc] {
    exec klayout -b -zz -r $deck -rd input=$results/6_final.gds -rd topcell=sumwake_seq \
        -rd report=$work/$name.lyrdb -rd threads=1 -rd run_mode=deep -rd no_recommended=true \
        >& $work/$name.log
}

# TIMING
# One corner loaded in each session, as sign-off times them.
set timing ""
dict for {corner liberty} $corners {
    set env(FLOW_RESULTS) $results
    set env(FLOW_CORNER) $corner
    set env(FLOW_LIBERTY) $liberty
    set output [exec openroad -no_init -no_splash -exit $root/flow/sta.tcl 2>@1]
    append timing $output\n
}
set handle [open $work/timing.log w]
puts -nonewline $handle $timing
close $handle

# FIGURES
set route [route_violations $reports/5_route_drc.rpt]
set antenna [antenna_violations $timing]
set drc 0
set density 0
foreach item [drc_items $reports/6_drc.lyrdb] {
    if {[density_rule [lindex $item 1]]} {
        incr density
    } else {
        incr drc
        puts "DRC [lindex $item 0]"
    }
}
set kit 0
foreach name {kit_drc kit_antenna} {
    foreach item [drc_items $work/$name.lyrdb] {
        incr kit
        puts "[string toupper $name] [lindex $item 0]"
    }
}
puts "route_violations = $route"
puts "antenna_violations = $antenna"
puts "drc_violations = $drc"
puts "kit_deck_violations = $kit"
puts "density_rules_open = $density"
puts "violations = [expr {$route + $antenna + $drc + $kit}]"

set slack [slacks $timing [dict keys $corners]]
set all {}
dict for {corner checks} $slack {
    dict for {check value} $checks {
        puts "slack_${check}_${corner}_ns = $value"
        lappend all $value
    }
}
puts "slack_ns = [worst $all]"
