# Figures of the routed sequencer: violations and worst slack at the slow and fast corners
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $results/6_final.sdc
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

# the written SDC does not carry the derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# routing
set drc 0
set report [open $reports/5_route_drc.rpt]
while {[gets $report line] >= 0} {
  if {[string match "violation type:*" [string trim $line]]} { incr drc }
}
close $report

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

set antenna [check_antennas]

puts "route_drc = $drc"
puts "unrouted_nets = $unrouted"
puts "antenna_nets = $antenna"

foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = [sta::worst_slack -corner $corner -max]"
  puts "hold_slack_${corner}_ns = [sta::worst_slack -corner $corner -min]"
}
