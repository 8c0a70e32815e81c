# ROUTED DESIGN
set corners $::env(CORNERS)
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env([string toupper $corner]_LIB)
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted $unrouted"

# SLACK
foreach corner $corners {
  set paths $::env(REPORT_DIR)/final_paths_$corner.rpt
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $paths
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
  puts "slack setup $corner [sta::worst_slack -scene $corner -max]"
  puts "slack hold $corner [sta::worst_slack -scene $corner -min]"
}
report_check_types -violators -max_slew -max_capacitance -max_fanout > $::env(REPORT_DIR)/final_electrical.rpt
