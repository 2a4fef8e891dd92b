# Routed register: slack at each corner, antenna check and cell area
set results $::env(FLOW_RESULTS)
set report [open $::env(FLOW_TIMING_REPORT) w]

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

puts $report "period_ns [get_property [get_clocks clk] period]"

# slack tables
# Recovery and removal come out in the group "asynchronous" and count as
# setup and hold.
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    sta::redirect_string_begin
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
    puts $report "table $corner $check"
    puts $report [sta::redirect_string_end]
    puts $report "end"
  }
}

# antenna, counted from this run's log
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)

# logic cells, without taps and fill
set cells 0
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [regexp {tapvpwrvgnd|__fill_|__decap_} [$master getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set die [[ord::get_db_block] getDieArea]
set die_area [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]
puts $report "cells $cells"
puts $report "area_um2 [format %.1f $area]"
puts $report "die_um2 [format %.1f $die_area]"

close $report
