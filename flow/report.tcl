# FIGURES
set file $::env(REPORTS_DIR)/adc_logic_figures.rpt
set out [open $file w]
puts $out "design $::env(DESIGN_NAME)"
close $out

# ACTIVITY
source $::env(ADC_ROOT)/flow/activity.tcl

# TIMING AND POWER
foreach corner $::env(CORNERS) {
  set out [open $file a]
  puts $out "corner $corner"
  puts $out "setup_slack [format %.4f [sta::worst_slack -scene $corner -max]]"
  puts $out "hold_slack [format %.4f [sta::worst_slack -scene $corner -min]]"
  close $out
  report_power -scene $corner >> $file
}

# CELLS
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} { continue }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set out [open $file a]
puts $out "cells $cells"
puts $out "cell_area_um2 [format %.1f $area]"
puts $out "end"
close $out
