set sta_recovery_removal_checks_enabled 1

source [file join [file dirname [info script]] load.tcl]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PATHS
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 4 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 4 -fields {slew cap fanout} -digits 3

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "registers [llength [all_registers]]"
puts "falling_edge_registers [llength [all_registers -fall_clock clk]]"

set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"

set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "cells $cells"
