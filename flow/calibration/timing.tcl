# Final timing at one corner

# Load the routed block with one corner's Liberty
read_liberty $::env(CALIBRATION_LIBERTY)
read_db $::env(CALIBRATION_ODB)

# Read the constraints ahead of the parasitics
# A set_load after read_spef is timed without the load until the SPEF is read again.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
read_spef $::env(CALIBRATION_SPEF)

# Count the driven nets that have no parasitics
# The tree's dummy loads drive no net, so their open outputs are left out. Any other line of
# the list counts, a port's too.
puts "corner $::env(CALIBRATION_CORNER)"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 1 && [$pin net] eq "NULL"} {
    continue
  }
  incr unannotated
}
puts "unannotated_nets $unannotated"

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count the electrical violations
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# Count the cells, fill aside
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} {
    continue
  }
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}
set die [$block getDieArea]
puts "cells $count"
puts [format "cell_area_um2 %.2f" $area]
puts [format "die_area_um2 %.2f" [expr {double([$die dx]) * [$die dy] / ($units * $units)}]]
