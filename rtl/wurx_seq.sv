// Bit-window sequencer of the ilmen-wurx receiver.
`timescale 1ns/1ps
`default_nettype none

module wurx_seq (
  input  wire       ref_clk,
  input  wire       rst_n,
  input  wire       test,
  input  wire       q,             // slicer decision
  output reg        en_fe,
  output reg        en_ed,
  output reg  [1:3] rst_if,
  output reg        smp_base,
  output reg        smp_sig,
  output reg        clk_slice,
  output reg        data,
  output reg        data_strobe,
  output wire       wake,
  output wire [7:0] error_count
);

  // WINDOW TICKS
  localparam int TICKS       = 100;
  localparam int FE_ON       = 40;
  localparam int ED_ON       = 40;
  localparam int BASE_ON     = 42;
  localparam int TEST_SIG_ON = 30;  // test mode: the sig capacitor's old level settles before the baseline
  localparam int BASE_OFF    = 52;
  localparam int RST1_OFF    = 52;
  localparam int RST2_OFF    = 53;
  localparam int RST3_OFF    = 54;
  localparam int SIG_ON      = 58;
  localparam int SIG_OFF     = 64;  // one tick ahead of the enables, so the hold never races them
  localparam int WINDOW_OFF  = 65;
  localparam int SLICE       = 66;
  localparam int UPDATE      = 67;

  logic [6:0] tick;
  logic [6:0] next_tick;

  assign next_tick = (tick == TICKS - 1) ? 7'd0 : tick + 7'd1;

  // TICK COUNTER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) tick <= 7'd0;
    else        tick <= next_tick;
  end

  // WINDOW DECODE
  // Outputs are registered from the next tick, so each one changes on a clock edge without glitches.
  // smp_sig also tracks with smp_base. The sig capacitor then holds this window's baseline when it
  // reconnects at SIG_ON, where the level of the previous bit would have kicked the detector.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en_fe       <= 1'b0;
      en_ed       <= 1'b0;
      rst_if      <= 3'b111;
      smp_base    <= 1'b0;
      smp_sig     <= 1'b0;
      clk_slice   <= 1'b0;
      data_strobe <= 1'b0;
    end else begin
      en_fe       <= next_tick >= FE_ON && next_tick < WINDOW_OFF;
      en_ed       <= next_tick >= ED_ON && next_tick < WINDOW_OFF;
      rst_if[1]   <= !(next_tick >= RST1_OFF && next_tick < WINDOW_OFF);
      rst_if[2]   <= !(next_tick >= RST2_OFF && next_tick < WINDOW_OFF);
      rst_if[3]   <= !(next_tick >= RST3_OFF && next_tick < WINDOW_OFF);
      smp_base    <= next_tick >= BASE_ON && next_tick < BASE_OFF;
      smp_sig     <= (next_tick >= (test ? TEST_SIG_ON : BASE_ON) && next_tick < BASE_OFF)
                  || (next_tick >= SIG_ON && next_tick < SIG_OFF);
      clk_slice   <= next_tick == SLICE;
      data_strobe <= next_tick == UPDATE;
    end
  end

  // ONCE-PER-BIT REGISTERS
  logic bit_gate;
  logic bit_clk;

  assign bit_gate = next_tick == UPDATE;

  sky130_fd_sc_hd__dlclkp_1 bit_clock_gate (
    .CLK  (ref_clk),
    .GATE (bit_gate),
    .GCLK (bit_clk)
  );

  always_ff @(posedge bit_clk or negedge rst_n) begin
    if (!rst_n) data <= 1'b0;
    else        data <= q;
  end

  // TEST AND WAKE
  // Not built yet: held low.
  assign wake        = 1'b0;
  assign error_count = 8'd0;

  logic unused_test;
  assign unused_test = test;

endmodule

`default_nettype wire
