// Self-checking testbench of the bit-window sequencer.
`timescale 1ns/1ps

module wurx_seq_tb;

  // EXPECTED WINDOW
  // Written out from the timing table, apart from the RTL's own constants.
  function automatic logic [11:0] expected(input int t);
    logic fe, ed, r1, r2, r3, base, sig, slice, strobe;
    fe     = t >= 40 && t <= 64;
    ed     = t >= 40 && t <= 64;
    r1     = !(t >= 52 && t <= 64);
    r2     = !(t >= 53 && t <= 64);
    r3     = !(t >= 54 && t <= 64);
    base   = t >= 42 && t <= 51;
    sig    = (t >= 42 && t <= 51) || (t >= 58 && t <= 63);
    slice  = t == 66;
    strobe = t == 67;
    return {3'b000, fe, ed, r1, r2, r3, base, sig, slice, strobe};
  endfunction

  logic ref_clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;
  logic q = 1'b0;

  wire       en_fe, en_ed, smp_base, smp_sig, clk_slice, data, data_strobe, wake;
  wire [1:3] rst_if;
  wire [7:0] error_count;

  wurx_seq dut (
    .ref_clk, .rst_n, .test, .q, .en_fe, .en_ed, .rst_if, .smp_base, .smp_sig,
    .clk_slice, .data, .data_strobe, .wake, .error_count
  );

  always #50 ref_clk = !ref_clk;

  int failures = 0;
  int unknown_outputs = 0;
  logic [15:0] seen_unknown = '0;
  logic [0:5] pattern = 6'b011010;

  // OUTPUT SAMPLING
  // Outputs are read 25 ns after the rising edge that starts each tick.
  task automatic check_tick(input int frame, input int t);
    logic [15:0] outputs;
    logic [11:0] want;
    outputs = {error_count, wake, data, clk_slice, data_strobe, en_fe, en_ed, rst_if, smp_base, smp_sig};
    for (int i = 0; i < 16; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen_unknown[i] = 1'b1;
    want = expected(t);
    if ({en_fe, en_ed, rst_if, smp_base, smp_sig, clk_slice, data_strobe} !== want[8:0]) begin
      failures++;
      if (failures <= 10)
        $display("window mismatch at frame %0d tick %0d: got %b want %b", frame, t,
                 {en_fe, en_ed, rst_if, smp_base, smp_sig, clk_slice, data_strobe}, want[8:0]);
    end
    if (t >= 67 && frame >= 0 && data !== pattern[frame]) begin
      failures++;
      if (failures <= 10) $display("data mismatch at frame %0d tick %0d: got %b want %b", frame, t, data, pattern[frame]);
    end
    if (wake !== 1'b0 || error_count !== 8'd0) begin
      failures++;
      if (failures <= 10) $display("test or wake output not held low at frame %0d tick %0d", frame, t);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    // tick n of frame f lasts from edge 100 f + n to the next edge
    #25 rst_n = 1'b1;
    for (int frame = 0; frame < 6; frame++) begin
      for (int t = 0; t < 100; t++) begin
        if (frame == 0 && t == 0) #10;
        else @(posedge ref_clk) #25;
        q = (t >= 66 || t < 5) ? pattern[frame] : !pattern[frame];
        check_tick(frame, t);
      end
    end

    // RESET IN MID-WINDOW
    @(posedge ref_clk); #20 rst_n = 1'b0;
    #5;
    if ({en_fe, en_ed, smp_base, smp_sig, clk_slice, data, data_strobe} !== 7'b0 || rst_if !== 3'b111) begin
      failures++;
      $display("outputs not idle while rst_n is low");
    end

    unknown_outputs = $countones(seen_unknown);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
