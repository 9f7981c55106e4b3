# Sign-off timing of the routed sequencer at both libraries, and the nets left unrouted.
set results $::env(RESULTS_DIR)

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(WURX_SDC)

# SLACK
foreach corner $::env(CORNERS) {
  puts "setup_slack $corner [worst_slack -corner $corner -max]"
  puts "hold_slack $corner [worst_slack -corner $corner -min]"
}
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets $unrouted"
