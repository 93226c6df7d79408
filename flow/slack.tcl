# ------------------------------------------------------------------
# slack.tcl  worst slack of the routed controller at one corner
# ------------------------------------------------------------------
read_db    $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(FLOW_LIBS) {
    read_liberty $library
}
read_sdc   $::env(FLOW_RESULTS)/6_final.sdc
read_spef  $::env(FLOW_RESULTS)/6_final.spef

# ---------------------------------------------------------------- figures
# Printed in ns, with the paths behind them for the log. check_setup
# gives 1 only when every endpoint is clocked and constrained, so that
# a slack is never read from part of the block.
puts "slack setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "slack hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
puts "slack constrained [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops]"
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
