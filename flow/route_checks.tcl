# ---------------------------------------------------------------------------
# route_checks.tcl  DRC and antenna check of the finished decoder
# ---------------------------------------------------------------------------

read_db $::env(CHECK_ODB)

drt::check_drc -output_file $::env(CHECK_DRC_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
set markers [expr {$category eq "NULL" ? 0 : [$category getMarkerCount]}]

set antennas [check_antennas -report_file $::env(CHECK_ANTENNA_REPORT)]

puts "drc_violations $markers"
puts "antenna_violations $antennas"
