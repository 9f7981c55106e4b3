// Bit-window sequencer of the ilmen-wurx receiver.
`timescale 1ns/1ps
`default_nettype none

module wurx_seq #(
  // Both 01 and 10 occur, so a window that merges neighbouring bits never reads the word. The
  // aperiodic sidelobes peak at 2, so every shift of the word differs from it in 8 bits or more.
  parameter logic [15:0] WAKE_WORD = 16'b1111_1001_1001_0100
) (
  input  wire       ref_clk,
  input  wire       rst_n,
  input  wire       test,
  input  wire       q,             // slicer decision
  output reg        en_fe,
  output reg        en_ed,
  output reg        en_lo,         // ring oscillator
  output reg  [1:3] rst_if,
  output reg        smp_base,
  output reg        smp_sig,
  output reg        clk_slice,
  output wire       data,
  output reg        data_strobe,
  output wire       wake,
  output wire [7:0] error_count
);

  // WINDOW TICKS
  localparam int TICKS       = 100;
  localparam int FE_ON       = 40;
  localparam int ED_ON       = 40;
  localparam int BASE_ON     = 42;
  localparam int LO_ON       = 48;  // the LO settles within 300 ns, ahead of the release at tick 52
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
  localparam int SHIFT       = 50;  // ticks added to one frame

  logic [7:0] tick;
  logic [7:0] next_tick;
  logic       shift_frame;

  assign next_tick = (tick == TICKS + SHIFT - 1 || (tick == TICKS - 1 && !shift_frame))
                   ? 8'd0 : tick + 8'd1;

  // TICK COUNTER
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) tick <= 8'd0;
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
      en_lo       <= 1'b0;
      rst_if      <= 3'b111;
      smp_base    <= 1'b0;
      smp_sig     <= 1'b0;
      clk_slice   <= 1'b0;
      data_strobe <= 1'b0;
    end else begin
      en_fe       <= test || (next_tick >= FE_ON && next_tick < WINDOW_OFF);
      en_ed       <= test || (next_tick >= ED_ON && next_tick < WINDOW_OFF);
      en_lo       <= test || (next_tick >= LO_ON && next_tick < WINDOW_OFF);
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

  // RECEIVED BITS AND WAKE
  logic [15:0] received;  // newest in bit 0
  logic [15:0] next_received;
  logic        wake_flag;

  assign next_received = {received[14:0], q};
  assign data          = received[0];
  assign wake          = wake_flag;

  always_ff @(posedge bit_clk or negedge rst_n) begin
    if (!rst_n) begin
      received  <= '0;
      wake_flag <= 1'b0;
    end else begin
      received  <= next_received;
      wake_flag <= wake_flag || next_received == WAKE_WORD;
    end
  end

  // FRAME SHIFT
  // A transmitter edge near tick 60 merges two bits in one window. After 32 bits without the
  // wake word one frame runs on to tick 149, which moves that edge out of the window. shift_due
  // is set at the update and holds until the next one, so it is steady from tick 68 to the wrap.
  logic [4:0] bit_count;
  logic       shift_due;

  always_ff @(posedge bit_clk or negedge rst_n) begin
    if (!rst_n) begin
      bit_count <= '0;
      shift_due <= 1'b0;
    end else begin
      bit_count <= bit_count + 5'd1;
      shift_due <= bit_count == 5'd31;
    end
  end

  assign shift_frame = shift_due && !wake_flag && !test;

  // PRBS7 CHECKER
  // While unlocked, every mismatch reloads the generator from the last seven received bits, so
  // the checker finds the stream at any phase and after a bad bit. An all-zero generator never
  // counts towards lock, because idle bits would match it.
  logic [6:0] generator;       // newest in bit 0
  logic [3:0] match_count;
  logic       locked;
  logic [6:0] search_count;    // bits without lock, stops at 127
  logic [7:0] errors;
  logic       predicted;
  logic       mismatch;
  logic       gave_up;
  logic       count_error;

  assign predicted   = generator[6] ^ generator[5];
  assign mismatch    = q != predicted;
  assign gave_up     = search_count == 7'd127;
  assign count_error = locked ? mismatch : gave_up;
  assign error_count = test ? errors : 8'd0;

  always_ff @(posedge bit_clk or negedge rst_n) begin
    if (!rst_n) begin
      generator    <= '0;
      match_count  <= '0;
      locked       <= 1'b0;
      search_count <= '0;
      errors       <= '0;
    end else if (!test) begin
      generator    <= '0;
      match_count  <= '0;
      locked       <= 1'b0;
      search_count <= '0;
      errors       <= '0;
    end else begin
      if (locked || !mismatch) generator <= {generator[5:0], predicted};
      else                     generator <= next_received[6:0];

      if (locked || gave_up || mismatch || generator == 7'd0) match_count <= '0;
      else                                                     match_count <= match_count + 4'd1;

      if (!locked && !gave_up && !mismatch && generator != 7'd0 && match_count == 4'd15)
        locked <= 1'b1;

      if (!locked && !gave_up) search_count <= search_count + 7'd1;

      if (count_error && errors != 8'd255) errors <= errors + 8'd1;
    end
  end

endmodule

`default_nettype wire
