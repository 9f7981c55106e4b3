set results $::env(RESULTS_DIR)

# The libraries are named here and not taken from the flow's lists, so a wrong list there shows.
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $kit/sky130_fd_sc_hd__ss_n40C_1v28.lib
read_liberty -corner fast $kit/sky130_fd_sc_hd__ff_n40C_1v56.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(WURX_SDC)

# SLACK
foreach corner {slow fast} {
  puts "setup_slack $corner [worst_slack -corner $corner -max]"
  puts "hold_slack $corner [worst_slack -corner $corner -min]"
}
foreach corner {slow fast} {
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
