// Testbench of the chain model: the RTL sequencer decoding a bit stream, or the model alone on a staircase, a bit-error curve or a short pattern.
`timescale 1ns/1ps
`default_nettype none

module wurx_model_tb;

  localparam real TICK_NS = 100.0;
  localparam real F_RF    = 400.0e6;

  // CONTROLS
  logic       ref_clk = 1'b0;
  logic       rst_n;  // from x, so the reset is an edge
  logic       en_fe, en_ed, en_lo, smp_base, smp_sig, clk_slice;
  logic [1:3] rst_if;
  logic       carrier = 1'b0;
  real        pin_dbm = -200.0;
  real        lo_shift_hz = 0.0;
  logic [4:0] trim = 5'd0;
  logic       q;
  real        det_v;

  logic       seq_en_fe, seq_en_ed, seq_en_lo, seq_smp_base, seq_smp_sig, seq_clk_slice;
  logic [1:3] seq_rst_if;
  logic       data, data_strobe, wake;
  logic [7:0] error_count;

  logic       own_en_fe = 1'b0, own_en_ed = 1'b0, own_en_lo = 1'b0, own_smp_base = 1'b0, own_smp_sig = 1'b0;
  logic       own_clk_slice = 1'b0;
  logic [1:3] own_rst_if = 3'b111;
  bit         staircase, curve, pattern, own;

  assign own       = staircase || curve || pattern;
  assign en_fe     = own ? own_en_fe : seq_en_fe;
  assign en_ed     = own ? own_en_ed : seq_en_ed;
  assign en_lo     = own ? own_en_lo : seq_en_lo;
  assign rst_if    = own ? own_rst_if : seq_rst_if;
  assign smp_base  = own ? own_smp_base : seq_smp_base;
  assign smp_sig   = own ? own_smp_sig : seq_smp_sig;
  assign clk_slice = own ? own_clk_slice : seq_clk_slice;

  wurx_seq seq (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .test        (1'b0),
    .q           (q),
    .en_fe       (seq_en_fe),
    .en_ed       (seq_en_ed),
    .en_lo       (seq_en_lo),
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
    .en_lo       (en_lo),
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

  // The curve and the pattern replay the window without the sequencer, so its clock stays still.
  initial if (!$test$plusargs("ber_curve") && !$test$plusargs("pattern=")) forever #(TICK_NS / 2) ref_clk = ~ref_clk;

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
      begin #(at_tick(48)) own_en_lo = 1'b1; #(at_tick(read_tick[2] + 1) - at_tick(48)) own_en_lo = 1'b0; end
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

  // WINDOW REPLAY
  // The sequencer's window, replayed from its own tick constants without its clock, which is most
  // of the stream's cost. The model steps only while the window is open.
  int  edge_ticks [$];
  real held_difference_v;

  task automatic find_edges(input int key_on, input int key_off);
    bit marked [0:255];
    int ticks [0:13];
    ticks = '{0, key_on, key_off, seq.FE_ON, seq.ED_ON, seq.LO_ON, seq.BASE_ON, seq.BASE_OFF, seq.RST1_OFF,
              seq.RST2_OFF, seq.RST3_OFF, seq.SIG_ON, seq.SIG_OFF, seq.WINDOW_OFF};
    foreach (ticks[k]) if (ticks[k] >= 0 && ticks[k] < seq.TICKS) marked[ticks[k]] = 1'b1;
    marked[seq.SLICE] = 1'b1;
    marked[seq.SLICE + 1] = 1'b1;
    edge_ticks.delete();
    for (int tick = 0; tick < seq.TICKS; tick++) if (marked[tick]) edge_ticks.push_back(tick);
  endtask

  // One frame of the sequencer outside test mode, the carrier keyed from key_on to key_off for a '1'.
  // Returns at the frame's end with sig - base held and q decided.
  task automatic run_frame(input bit value, input int key_on, input int key_off);
    int now;
    now = 0;
    foreach (edge_ticks[k]) begin
      #((edge_ticks[k] - now) * TICK_NS);
      now = edge_ticks[k];
      carrier = value && now >= key_on && now < key_off;
      own_en_fe = now >= seq.FE_ON && now < seq.WINDOW_OFF;
      own_en_ed = now >= seq.ED_ON && now < seq.WINDOW_OFF;
      own_en_lo = now >= seq.LO_ON && now < seq.WINDOW_OFF;
      own_rst_if[1] = !(now >= seq.RST1_OFF && now < seq.WINDOW_OFF);
      own_rst_if[2] = !(now >= seq.RST2_OFF && now < seq.WINDOW_OFF);
      own_rst_if[3] = !(now >= seq.RST3_OFF && now < seq.WINDOW_OFF);
      own_smp_base = now >= seq.BASE_ON && now < seq.BASE_OFF;
      own_smp_sig = (now >= seq.BASE_ON && now < seq.BASE_OFF) || (now >= seq.SIG_ON && now < seq.SIG_OFF);
      own_clk_slice = now == seq.SLICE;
      if (now == seq.SLICE + 1) held_difference_v = model.sig_v - model.base_v;
    end
    #((seq.TICKS - now) * TICK_NS);
  endtask

  // BIT-ERROR CURVE
  // Every slice decides the same held samples at the fitted threshold and at that threshold moved up
  // and down by the offset shift, so the three curves share their noise. The model's own q must
  // agree with the first.
  real ber_low_dbm = -75.0, ber_high_dbm = -55.0, ber_step_db = 1.0, offset_shift_mv = 0.0;
  int  ber_bits = 10000;

  function automatic string level_name(input real level);
    return $sformatf("%s%0d", level < 0.0 ? "m" : "p", level < 0.0 ? -$rtoi(level) : $rtoi(level));
  endfunction

  task automatic run_curve;
    int  levels, errors, errors_up, errors_down, ones, zero_errors;
    real level, threshold, shift;
    bit  value, decided;
    if (ber_step_db <= 0.0) $fatal(1, "the curve's step of %f dB does not step up", ber_step_db);
    levels = $rtoi((ber_high_dbm - ber_low_dbm) / ber_step_db + 0.5) + 1;
    if (levels < 2 || levels > 200) $fatal(1, "the curve has %0d levels", levels);
    find_edges(0, seq.TICKS);
    shift = 1.0e-3 * offset_shift_mv;
    ones = 0;
    zero_errors = 0;

    // The model reads its parameters at time 0, so the frames start 1 ns later. Two idle frames bring
    // the detector from zero to its quiescent level, and are not counted.
    #1;
    repeat (2) run_frame(1'b0, 0, seq.TICKS);
    for (int index = 0; index < levels; index++) begin
      level = ber_low_dbm + index * ber_step_db;
      if (level != $rtoi(level)) $fatal(1, "the curve's level %f is not a whole dBm", level);
      pin_dbm = level;
      errors = 0;
      errors_up = 0;
      errors_down = 0;
      for (int count = 0; count < ber_bits; count++) begin
        prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
        value = prbs[0];
        run_frame(value, 0, seq.TICKS);
        threshold = model.slicer_vth_v + model.slicer_offset_v;
        decided = held_difference_v > threshold;
        if (q !== decided) $fatal(1, "the model's slicer and the curve's decision differ at %0t", $time);
        ones += value;
        if (decided != value) begin
          errors++;
          if (!value) zero_errors++;
        end
        if ((held_difference_v > threshold + shift) != value) errors_up++;
        if ((held_difference_v > threshold - shift) != value) errors_down++;
      end
      $display("ber_errors_%s = %0d", level_name(level), errors);
      $display("ber_errors_up_%s = %0d", level_name(level), errors_up);
      $display("ber_errors_down_%s = %0d", level_name(level), errors_down);
    end
    $display("ber_levels = %0d", levels);
    $display("ber_bits = %0d", ber_bits);
    $display("ber_ones_sent = %0d", ones);
    $display("ber_zero_errors = %0d", zero_errors);
  endtask

  // PATTERN
  // A few frames at one level, for the comparison with transistors; the carrier is keyed as there.
  task automatic run_pattern(input string bits_text, input real level, input int key_on, input int key_off);
    if (bits_text.len() < 1 || bits_text.len() > 16) $fatal(1, "a pattern of %0d bits", bits_text.len());
    find_edges(key_on, key_off);
    #1 pin_dbm = level;
    for (int frame = 0; frame < bits_text.len(); frame++) begin
      if (bits_text[frame] != "0" && bits_text[frame] != "1") $fatal(1, "the pattern %s is not binary", bits_text);
      run_frame(bits_text[frame] == "1", key_on, key_off);
      $display("frame%0d_sig_base_mv = %.4f", frame, 1.0e3 * held_difference_v);
      $display("frame%0d_q = %0d", frame, q);
    end
  endtask

  initial begin
    staircase = $test$plusargs("staircase");
    curve = $test$plusargs("ber_curve");
    pattern = $test$plusargs("pattern=");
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
    end else if (curve) begin
      void'($value$plusargs("ber_low_dbm=%f", ber_low_dbm));
      void'($value$plusargs("ber_high_dbm=%f", ber_high_dbm));
      void'($value$plusargs("ber_step_db=%f", ber_step_db));
      void'($value$plusargs("ber_bits=%d", ber_bits));
      void'($value$plusargs("offset_shift_mv=%f", offset_shift_mv));
      if (ber_bits < 1 || ber_bits > 100000) $fatal(1, "+ber_bits=%0d lies outside 1 to 100000", ber_bits);
      run_curve();
    end else if (pattern) begin
      string bits_text;
      real   level;
      int    key_on, key_off;
      if (!$value$plusargs("pattern=%s", bits_text) || !$value$plusargs("pattern_dbm=%f", level))
        $fatal(1, "a pattern needs +pattern=BITS and +pattern_dbm=LEVEL");
      if (!$value$plusargs("key_on_tick=%d", key_on)) key_on = 0;
      if (!$value$plusargs("key_off_tick=%d", key_off)) key_off = seq.TICKS;
      run_pattern(bits_text, level, key_on, key_off);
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
