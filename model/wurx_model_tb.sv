// Testbench of the chain model: the RTL sequencer decoding a bit stream, or the model alone on a carrier staircase.
`timescale 1ns/1ps
`default_nettype none

module wurx_model_tb;

  localparam real TICK_NS = 100.0;
  localparam real F_RF    = 400.0e6;

  // CONTROLS
  logic       ref_clk = 1'b0;
  logic       rst_n;  // from x, so the reset is an edge
  logic       en_fe, en_ed, smp_base, smp_sig, clk_slice;
  logic [1:3] rst_if;
  logic       carrier = 1'b0;
  real        pin_dbm = -200.0;
  real        lo_shift_hz = 0.0;
  logic [4:0] trim = 5'd0;
  logic       q;
  real        det_v;

  logic       seq_en_fe, seq_en_ed, seq_smp_base, seq_smp_sig, seq_clk_slice;
  logic [1:3] seq_rst_if;
  logic       data, data_strobe, wake;
  logic [7:0] error_count;

  logic       own_en_fe = 1'b0, own_en_ed = 1'b0, own_smp_base = 1'b0, own_smp_sig = 1'b0, own_clk_slice = 1'b0;
  logic [1:3] own_rst_if = 3'b111;
  bit         staircase;

  assign en_fe     = staircase ? own_en_fe : seq_en_fe;
  assign en_ed     = staircase ? own_en_ed : seq_en_ed;
  assign rst_if    = staircase ? own_rst_if : seq_rst_if;
  assign smp_base  = staircase ? own_smp_base : seq_smp_base;
  assign smp_sig   = staircase ? own_smp_sig : seq_smp_sig;
  assign clk_slice = staircase ? own_clk_slice : seq_clk_slice;

  wurx_seq seq (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .test        (1'b0),
    .q           (q),
    .en_fe       (seq_en_fe),
    .en_ed       (seq_en_ed),
    .rst_if      (seq_rst_if),
    .smp_base    (seq_smp_base),
    .smp_sig     (seq_smp_sig),
    .clk_slice   (seq_clk_slice),
    .data        (data),
    .data_strobe (data_strobe),
    .wake        (wake),
    .error_count (error_count)
  );

  wurx_model model (
    .en_fe       (en_fe),
    .en_ed       (en_ed),
    .rst_if      (rst_if),
    .smp_base    (smp_base),
    .smp_sig     (smp_sig),
    .clk_slice   (clk_slice),
    .carrier     (carrier),
    .pin_dbm     (pin_dbm),
    .lo_shift_hz (lo_shift_hz),
    .trim        (trim),
    .q           (q),
    .det_v       (det_v)
  );

  always #(TICK_NS / 2) ref_clk = ~ref_clk;

  // BIT STREAM
  int  bits = 10000;
  int  code;
  real stream_dbm = -52.0;
  real if_low_hz = 1.0e6, if_high_hz = 40.0e6;
  int  sent, correct, frame, wake_bits;
  logic [14:0] prbs = 15'h2b4d;
  logic [63:0] wake_word;
  logic sent_bit [0:20099];
  real one_margin_v = 1.0e9, zero_margin_v = 1.0e9;
  int  tick_count;

  function automatic real shift_for(input real f_if);
    real lo;
    lo = model.lo_hz[code];
    return (lo > F_RF) ? F_RF + f_if - lo : F_RF - f_if - lo;
  endfunction

  // The bench counts ticks as the sequencer does, from the first ref_clk edge after reset.
  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) tick_count <= 0;
    else        tick_count <= (tick_count == 99) ? 0 : tick_count + 1;

  // Returns at the ref_clk edge that ends tick n; the counter still reads n there.
  task automatic edge_after(input int n);
    do @(posedge ref_clk); while (tick_count != n);
  endtask

  task automatic run_stream;
    int first;
    rst_n = 1'b0;
    #25 rst_n = 1'b1;
    wake_bits = 0;
`ifdef WURX_WAKE_WORD
    wake_word = seq.WAKE_WORD;
    wake_bits = $bits(seq.WAKE_WORD);
`endif
    first = 1 + wake_bits;
    for (frame = 1; frame < first + bits; frame++) begin
      edge_after(99);
      #1;
      if (frame < first) begin
        sent_bit[frame] = wake_word[wake_bits - frame];
      end else begin
        prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
        sent_bit[frame] = prbs[0];
        lo_shift_hz = shift_for(if_low_hz + (if_high_hz - if_low_hz) * (frame - first) / (bits > 1 ? bits - 1 : 1));
      end
      carrier = sent_bit[frame];
      pin_dbm = stream_dbm;
    end
    edge_after(99);
    #1 carrier = 1'b0;
    edge_after(70);
  endtask

  // Each frame's margin is read at clk_slice, and its data bit once data_strobe falls. The part
  // frame after reset, frame 0, also decides and strobes a bit, which is not counted.
  int slice_frame = -1;
  real margin;
  always @(posedge seq_clk_slice) if (!staircase && rst_n === 1'b1) begin
    slice_frame = slice_frame + 1;
    if (slice_frame >= 1 + wake_bits && slice_frame < 1 + wake_bits + bits) begin
      margin = model.sig_v - model.base_v - model.slicer_vth_v - model.slicer_offset_v;
      if (sent_bit[slice_frame] && margin < one_margin_v) one_margin_v = margin;
      if (!sent_bit[slice_frame] && -margin < zero_margin_v) zero_margin_v = -margin;
    end
  end

  int strobe_frame = -1;
  always @(negedge data_strobe) if (!staircase && rst_n === 1'b1) begin
    strobe_frame = strobe_frame + 1;
    if (strobe_frame >= 1 + wake_bits && strobe_frame < 1 + wake_bits + bits) begin
      sent = sent + 1;
      if (data === sent_bit[strobe_frame]) correct = correct + 1;
    end
  end

  // STAIRCASE
  // The window of the sequencer, held open past its signal sample while the carrier steps up.
  real levels_dbm [0:2] = '{-55.0, -50.0, -45.0};
  int  carrier_tick, read0, read1, read2, read_tick [0:2];
  int  origin_tick = 38;

  function automatic real at_tick(input real tick);
    return (tick - origin_tick) * TICK_NS;
  endfunction

  task automatic run_staircase;
    real base_det;
    fork
      begin #(at_tick(40)) own_en_fe = 1'b1; #(at_tick(read_tick[2] + 1) - at_tick(40)) own_en_fe = 1'b0; end
      begin #(at_tick(42)) own_en_ed = 1'b1; #(at_tick(read_tick[2] + 1) - at_tick(42)) own_en_ed = 1'b0; end
      begin #(at_tick(42)) own_smp_base = 1'b1; #(10 * TICK_NS) own_smp_base = 1'b0; end
      begin #(at_tick(42)) own_smp_sig = 1'b1; #(10 * TICK_NS) own_smp_sig = 1'b0;
            #(6 * TICK_NS) own_smp_sig = 1'b1; #(6 * TICK_NS) own_smp_sig = 1'b0; end
      begin #(at_tick(52)) own_rst_if[1] = 1'b0; end
      begin #(at_tick(53)) own_rst_if[2] = 1'b0; end
      begin #(at_tick(54)) own_rst_if[3] = 1'b0; end
      begin
        #(at_tick(carrier_tick)) pin_dbm = levels_dbm[0]; carrier = 1'b1;
        #(at_tick(read_tick[0]) - at_tick(carrier_tick)) pin_dbm = levels_dbm[1];
        #(at_tick(read_tick[1]) - at_tick(read_tick[0])) pin_dbm = levels_dbm[2];
      end
      begin
        #(at_tick(52) + 0.001) base_det = det_v;
        $display("det_base_v = %.6f", base_det);
        for (int k = 0; k < 3; k++) begin
          #(at_tick(read_tick[k]) + 0.001 - $realtime);
          $display("det_step_mv_%0d = %.4f", k, 1.0e3 * (det_v - base_det));
        end
      end
    join
  endtask

  initial begin
    staircase = $test$plusargs("staircase");
    if (!$value$plusargs("trim=%d", code)) $fatal(1, "no +trim=CODE");
    trim = code[4:0];
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("pin_dbm=%f", stream_dbm));
    if (bits < 1 || bits > 20000) $fatal(1, "+bits=%0d lies outside 1 to 20000", bits);
    sent = 0;
    correct = 0;
    if (staircase) begin
      if (!$value$plusargs("carrier_tick=%d", carrier_tick) || !$value$plusargs("read0_tick=%d", read0)
          || !$value$plusargs("read1_tick=%d", read1) || !$value$plusargs("read2_tick=%d", read2))
        $fatal(1, "the staircase needs +carrier_tick, +read0_tick, +read1_tick and +read2_tick");
      read_tick = '{read0, read1, read2};
      run_staircase();
    end else begin
      run_stream();
      $display("bits_sent = %0d", sent);
      $display("bits_correct = %0d", correct);
      $display("one_margin_min_mv = %.3f", 1.0e3 * one_margin_v);
      $display("zero_margin_min_mv = %.3f", 1.0e3 * zero_margin_v);
      $display("wake_bits_sent = %0d", wake_bits);
      $display("wake = %0d", wake);
    end
    $finish;
  end

endmodule

`default_nettype wire
