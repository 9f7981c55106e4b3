// Scalar-port wrapper that runs the sequencer inside ngspice's d_cosim.
`timescale 1ns/1ps

module wurx_seq_cosim (
  input  wire ref_clk,
  input  wire rst_n,
  input  wire test,
  input  wire q,
  output wire en_fe,
  output wire en_ed,
  output wire en_lo,
  output wire rst_if1,
  output wire rst_if2,
  output wire rst_if3,
  output wire smp_base,
  output wire smp_sig,
  output wire clk_slice,
  output wire data,
  output wire data_strobe,
  output wire wake
);

  // POWER-ON RESET EVENT
  // d_cosim starts every input at 0 without an event, so an edge-triggered reset would never fire.
  // The wrapper starts its copy of rst_n high and follows the pin from 1 ps on.
  logic reset_n = 1'b1;
  initial #0.001 reset_n = rst_n !== 1'b0;
  always @(rst_n) reset_n = rst_n !== 1'b0;

  // CLEAN INPUT LEVELS
  // An input bridge sample inside its 1 mV band reads x, and Verilog counts both 0 to x and x to 1
  // as rising edges, so the clock and the decision pass only a definite 1.
  wire clock = ref_clk === 1'b1;
  wire decision = q === 1'b1;

  wire [1:3] rst_if;
  wire [7:0] error_count;

  wurx_seq sequencer (
    .ref_clk(clock), .rst_n(reset_n), .test, .q(decision), .en_fe, .en_ed, .en_lo, .rst_if, .smp_base,
    .smp_sig, .clk_slice, .data, .data_strobe, .wake, .error_count
  );

  assign {rst_if1, rst_if2, rst_if3} = rst_if;

endmodule
