set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach {check side} {setup max hold min} {
    puts "slack $::env(FLOW_CORNER) $check [sta::format_time [sta::worst_slack_cmd $side] 4]"
}
check_antennas
