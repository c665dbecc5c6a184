# ---------------------------------------------------------------------------
# sta.tcl  one-corner timing of the routed decoder
# ---------------------------------------------------------------------------

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_spef    $::env(STA_SPEF)

set ::clock_tree_built 1
source $::env(STA_SDC)

# ---------------------------------------------------------------- paths
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -from [get_ports RST_N] -path_delay max -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------------- figures
# RST_N has a max delay and no input delay, so check_setup leaves input delays out
set clean [check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]
puts "check_setup_clean $clean"
puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
