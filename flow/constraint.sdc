# CLOCK
create_clock -name ref_clk -period 100 [get_ports ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.05 [get_clocks ref_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# A kit buf_2 and 10 fF stand for the buffers that the macro places on ref_clk and on each analog
# control, and for the short wires to the tester's pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The tester drives rst_n and test within 30 ns of its own ref_clk edge and samples data, data_strobe,
# wake and error_count 30 ns ahead of the next one. q changes only after clk_slice, one tick before the
# register reads it, and the slicer decides within 62 ns at ss_cold, so 80 ns is allowed for it. The
# analog controls must arrive within 10 ns of their tick, because the window edges are counted in ticks.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set tester_inputs [get_ports {rst_n test}]
set tester_outputs [get_ports {data data_strobe wake error_count[*]}]
set analog_outputs [get_ports {en_fe en_ed en_lo rst_if[*] smp_base smp_sig clk_slice}]

set_input_delay {*}$outside -max 30 $tester_inputs
set_input_delay {*}$outside -min 0 $tester_inputs
set_input_delay {*}$outside -max 80 [get_ports q]
set_input_delay {*}$outside -min 2 [get_ports q]
set_output_delay {*}$outside -max 30 $tester_outputs
set_output_delay {*}$outside -min 0 $tester_outputs
set_output_delay {*}$outside -max 90 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs
