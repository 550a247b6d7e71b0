# one Liberty corner on the routed design, with the parasitics that OpenRCX
# extracted in the flow's final step
foreach name {RESULTS CORNER LIBERTY SDC} {
  if {![info exists ::env(TIMING_$name)]} {
    error "TIMING_$name is not set"
  }
}

read_db $::env(TIMING_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_cmd_units -time ns -capacitance pF

puts "corner $::env(TIMING_CORNER) [file tail $::env(TIMING_LIBERTY)]"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

# cells without the fillers
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![string match "sg13g2_fill*" [[$instance getMaster] getName]]} {
    incr cells
  }
}
puts "cells $cells"
report_design_area
