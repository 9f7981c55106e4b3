Design failures
===============

Each entry gives what failed, its cause and the fix.

d_cosim sequencer counted extra clock edges
-------------------------------------------

In a first ngspice run with the sequencer in d_cosim, en_fe rose at tick 34 instead of tick 40, and every later event came early by a growing number of ticks. The adc_bridge had a dead band (in_low 0.5 V, in_high 0.9 V), so a clock edge passed through the unknown state, and Verilog counts both 0 to x and x to 1 as rising edges. The bridges now switch at one level, vdd/2, with no unknown state, and the window events land on their ticks.

d_cosim sequencer never left reset
----------------------------------

d_cosim starts every Verilog input at 0 without an event, so the edge-triggered asynchronous reset never fired and every output stayed unknown, read as 0. The cosimulation wrapper starts its copy of rst_n high and follows the pin from 1 ps on, which gives the reset its falling edge. The product RTL is unchanged.
