# ==============================================================================
# flow_sta.tcl    a routed block timed at one corner
# ==============================================================================

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIB)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Slacks
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Antennas and unrouted nets
check_antennas

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# Cell area without fill, and power
set block    [ord::get_db_block]
set per_um   [$block getDbUnitsPerMicron]
set area     0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($per_um * $per_um)}]
}
puts [format "cell area %.3f um^2" $area]
report_power
