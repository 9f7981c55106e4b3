// Self-checking testbench of the bit-window sequencer around the chain model.
`timescale 1ns/1ps

module wurx_seq_tb;

  localparam real TICK_NS  = 100.0;
  localparam real BIT_NS   = 100 * TICK_NS;
  localparam real TX_DELAY = 30.0;   // keeps transmitter edges off the clock edges
  localparam logic [15:0] WAKE_WORD = 16'b1111_1001_1001_0100;
  localparam real PIN_TEST  = -50.0;  // dBm
  localparam real PIN_SWEEP = -50.0;  // dBm, first level of the trim sweep
  localparam int  SWEEP_STEPS = 12;    // 3 dB each

  // EXPECTED WINDOW
  // Written out from the timing table, apart from the RTL's own constants.
  function automatic logic [9:0] expected(input int t, input logic test_mode);
    logic fe, ed, lo, r1, r2, r3, base, sig, slice, strobe;
    fe     = test_mode || (t >= 40 && t <= 64);
    ed     = test_mode || (t >= 40 && t <= 64);
    lo     = test_mode || (t >= 48 && t <= 64);
    r1     = !(t >= 52 && t <= 64);
    r2     = !(t >= 53 && t <= 64);
    r3     = !(t >= 54 && t <= 64);
    base   = t >= 42 && t <= 51;
    sig    = (t >= (test_mode ? 30 : 42) && t <= 51) || (t >= 58 && t <= 63);
    slice  = t == 66;
    strobe = t == 67;
    return {fe, ed, lo, r1, r2, r3, base, sig, slice, strobe};
  endfunction

  logic ref_clk = 1'b0;
  logic rst_n;
  logic test = 1'b0;

  // TRANSMITTER AND MODEL INPUTS
  logic       carrier = 1'b0;
  real        pin_dbm = PIN_TEST;
  real        lo_shift_hz = 0.0;
  logic [4:0] trim = 5'd0;

  // SLICER OVERRIDE
  // Drives the sequencer's q directly, for the sampling-instant check and a stuck slicer.
  logic override = 1'b0;
  logic override_q = 1'b0;

  wire       model_q;
  real       det_v;
  wire       q = override ? override_q : model_q;
  wire       en_fe, en_ed, en_lo, smp_base, smp_sig, clk_slice, data, data_strobe, wake;
  wire [1:3] rst_if;
  wire [7:0] error_count;

  wurx_seq dut (
    .ref_clk, .rst_n, .test, .q, .en_fe, .en_ed, .en_lo, .rst_if, .smp_base, .smp_sig,
    .clk_slice, .data, .data_strobe, .wake, .error_count
  );

  wurx_model model (
    .en_fe, .en_ed, .en_lo, .rst_if, .smp_base, .smp_sig, .clk_slice, .carrier, .pin_dbm, .lo_shift_hz,
    .trim, .q(model_q), .det_v
  );

  always #50 ref_clk = !ref_clk;

  int failures = 0;
  int unknown_outputs = 0;
  logic [19:0] seen_unknown = '0;

  task automatic check(input logic ok, input string name);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  // PARAMETER FILE
  // The bench reads the model's fitted LO table to judge the code that the trim sweep picks.
  localparam real RF_HZ = 400.0e6;

  real lo_hz [0:31];
  logic [31:0] lo_found = '0;

  task automatic read_parameters();
    string path, name;
    real value;
    int fd, fields, code;
    if (!$value$plusargs("wurx_params=%s", path)) $fatal(1, "no +wurx_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %f\n", name, value);
      if (fields != 2) begin
        if (fields > 0 || !$feof(fd)) $fatal(1, "unreadable line in %s", path);
      end else if ($sscanf(name, "lo_hz_%d", code) == 1 && code >= 0 && code < 32) begin
        lo_hz[code] = value;
        lo_found[code] = 1'b1;
      end
    end
    $fclose(fd);
    if (lo_found !== '1) $fatal(1, "%s lacks part of the LO table", path);
  endtask

  function automatic real if_hz(input int code);
    real f = lo_hz[code] - RF_HZ;
    return f < 0.0 ? -f : f;
  endfunction

  // OUTPUT MONITORS
  // Every output must be known from the first reset on. Frames are timed by clk_slice, which
  // pulses once a bit in both modes, and a stretched frame is counted as a shift.
  logic reset_seen = 1'b0;
  int   shifts = 0;
  int   bad_frames = 0;
  int   outside_counts = 0;
  real  last_slice = -1.0;

  always @(posedge ref_clk) if (reset_seen) begin
    logic [19:0] outputs;
    #25;
    outputs = {error_count, wake, data, clk_slice, data_strobe, en_fe, en_ed, en_lo, rst_if, smp_base, smp_sig};
    for (int i = 0; i < 20; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen_unknown[i] = 1'b1;
    if (!test && error_count !== 8'd0) outside_counts++;
  end

  always @(posedge clk_slice) begin
    if (last_slice >= 0.0) begin
      if ($realtime - last_slice == 1.5 * BIT_NS) shifts++;
      else if ($realtime - last_slice != BIT_NS) bad_frames++;
    end
    last_slice = $realtime;
  end

  // CASE CONTROL
  // restart() resets the sequencer on a falling clock edge, so tick 0 of frame 0 began at the
  // rising edge before it. The transmitter then starts its bits at a given tick of a given frame.
  real origin = 0.0;
  real tx_time = 0.0;

  task automatic restart(input logic test_mode);
    @(negedge ref_clk);
    rst_n = 1'b0;
    test = test_mode;
    carrier = 1'b0;
    override = 1'b0;
    pin_dbm = PIN_TEST;
    #20;
    check({en_fe, en_ed, en_lo, smp_base, smp_sig, clk_slice, data, data_strobe, wake} === 9'b0 &&
          rst_if === 3'b111 && error_count === 8'd0, "reset_outputs");
    @(negedge ref_clk);
    rst_n = 1'b1;
    reset_seen = 1'b1;
    origin = $realtime - 50.0;
    last_slice = -1.0;
    shifts = 0;
    bad_frames = 0;
  endtask

  task automatic start_at(input int frame, input int tick);
    tx_time = origin + (frame * 100 + tick) * TICK_NS + TX_DELAY;
  endtask

  task automatic send(input logic value);
    if (tx_time > $realtime) #(tx_time - $realtime);
    carrier = value;
    tx_time += BIT_NS;
    #(tx_time - $realtime);
  endtask

  task automatic idle(input int bits);
    repeat (bits) send(1'b0);
  endtask

  task automatic send_word(input logic [15:0] word);
    for (int i = 15; i >= 0; i--) send(word[i]);
  endtask

  // PRBS7 SOURCE
  logic [6:0] prbs = 7'h7f;

  function automatic logic prbs_next();
    logic value = prbs[6] ^ prbs[5];
    prbs = {prbs[5:0], value};
    return value;
  endfunction

  task automatic send_prbs(input int bits);
    repeat (bits) send(prbs_next());
  endtask

  task automatic wait_bits(input int bits);
    #(bits * BIT_NS);
  endtask

  // WINDOW TICKS
  task automatic window_case(input logic test_mode, input string name);
    logic [0:5] pattern = 6'b011010;
    logic [9:0] want, got;
    int mismatches = 0;
    restart(test_mode);
    override = 1'b1;
    for (int frame = 0; frame < 6; frame++) begin
      for (int t = 0; t < 100; t++) begin
        if (frame > 0 || t > 0) @(posedge ref_clk);
        #25;
        override_q = (t >= 66 || t < 5) ? pattern[frame] : !pattern[frame];
        want = expected(t, test_mode);
        got = {en_fe, en_ed, en_lo, rst_if, smp_base, smp_sig, clk_slice, data_strobe};
        if ((frame > 0 || t > 0) && got !== want) begin
          mismatches++;
          if (mismatches <= 5)
            $display("%s: frame %0d tick %0d got %b want %b", name, frame, t, got, want);
        end
        if (t >= 67 && data !== pattern[frame]) begin
          mismatches++;
          if (mismatches <= 5) $display("%s: data at frame %0d tick %0d", name, frame, t);
        end
      end
    end
    check(mismatches == 0, name);
    override = 1'b0;
  endtask

  // PRBS7 STREAM WITH INJECTED ERRORS
  // Sends idle bits and then a stream from the given generator state, inverting the bits marked
  // in flip, and returns error_count at the end.
  logic flip [0:511];

  task automatic clear_flips();
    foreach (flip[i]) flip[i] = 1'b0;
  endtask

  task automatic prbs_case(input int idle_bits, input logic [6:0] seed, input int bits,
                           input int slip_at, output logic [7:0] count);
    restart(1'b1);
    start_at(0, 0);
    idle(idle_bits);
    prbs = seed;
    for (int i = 0; i < bits; i++) begin
      logic value;
      if (i == slip_at) void'(prbs_next());
      value = prbs_next();
      send(value ^ flip[i]);
    end
    count = error_count;
  endtask

  // MAIN SEQUENCE
  initial begin
    logic [7:0] count;
    logic [7:0] sweep [0:31];
    logic [0:31] passing, tried;
    real level, sweep_dbm;
    int best_start, best_length, run_start, chosen;
    static int injected [0:6] = '{60, 61, 100, 177, 178, 179, 240};

    read_parameters();
    trim = 5'd0;
    for (int code = 1; code < 32; code++)
      if ((if_hz(code) - 20e6) ** 2 < (if_hz(trim) - 20e6) ** 2) trim = 5'(code);

    rst_n = 1'b0;
    #20;
    check({en_fe, en_ed, en_lo} === 3'b0 && rst_if === 3'b111 && {smp_base, smp_sig, clk_slice,
          data, data_strobe, wake} === 6'b0 && error_count === 8'd0, "power_on_reset");

    window_case(1'b0, "window_normal");
    window_case(1'b1, "window_test");

    // Reset in mid-window
    restart(1'b0);
    wait_bits(1);
    #(45 * TICK_NS);
    rst_n = 1'b0;
    #5;
    check({en_fe, en_ed, en_lo, smp_base, smp_sig, clk_slice, data, data_strobe, wake} === 9'b0 &&
          rst_if === 3'b111, "reset_mid_window");

    // Reset with the ring running
    restart(1'b0);
    wait_bits(1);
    #(55 * TICK_NS);
    check(en_lo === 1'b1, "lo_before_reset");
    rst_n = 1'b0;
    #5;
    check({en_fe, en_ed, en_lo} === 3'b0 && rst_if === 3'b111, "reset_with_lo");

    restart(1'b1);
    wait_bits(1);
    #(20 * TICK_NS);
    check({en_fe, en_ed, en_lo} === 3'b111, "test_mode_enables_held");
    rst_n = 1'b0;
    #5;
    check({en_fe, en_ed, en_lo} === 3'b0 && rst_if === 3'b111, "reset_in_test_mode");

    // WAKE
    restart(1'b0);
    start_at(1, 0);
    idle(2);
    for (int i = 15; i > 0; i--) send(WAKE_WORD[i]);
    check(wake === 1'b0, "wake_early");
    send(WAKE_WORD[0]);
    check(wake === 1'b1, "wake_word");
    idle(40);
    check(wake === 1'b1 && shifts == 0 && bad_frames == 0, "wake_held");

    restart(1'b0);
    start_at(1, 0);
    idle(2);
    send_word(WAKE_WORD ^ 16'h0040);
    idle(103);
    check(wake === 1'b0, "wake_one_bit_off");
    check(shifts == 3 && bad_frames == 0, "shift_every_32_bits");

    // Bit edges at tick 60 merge neighbouring bits until the frame shifts.
    restart(1'b0);
    start_at(1, 60);
    send_word(WAKE_WORD);
    for (int i = 15; i > 1; i--) send(WAKE_WORD[i]);
    check(wake === 1'b0 && shifts == 0, "wake_merged_before_shift");
    send(WAKE_WORD[1]);
    send(WAKE_WORD[0]);
    for (int i = 0; i < 4; i++) send_word(WAKE_WORD);
    check(wake === 1'b1 && shifts == 1, "wake_after_shift");
    idle(70);
    check(wake === 1'b1 && shifts == 1 && bad_frames == 0, "no_shift_after_wake");

    // PRBS7 CHECKER
    clear_flips();
    prbs_case(2, 7'h7f, 300, -1, count);
    check(count === 8'd0 && shifts == 0 && bad_frames == 0, "prbs_after_2_idle");
    prbs_case(9, 7'h01, 300, -1, count);
    check(count === 8'd0, "prbs_after_9_idle");
    prbs_case(24, 7'h35, 300, -1, count);
    check(count === 8'd0, "prbs_after_24_idle");

    flip[3] = 1'b1;
    prbs_case(2, 7'h5a, 300, -1, count);
    check(count === 8'd0, "prbs_error_in_seed");

    clear_flips();
    prbs_case(2, 7'h7f, 250, 150, count);
    check(count >= 8'd20 && count < 8'd255, "prbs_slip");

    clear_flips();
    foreach (injected[i]) flip[injected[i]] = 1'b1;
    prbs_case(2, 7'h2c, 260, -1, count);
    check(count === 8'd7, "prbs_injected_errors");
    if (count !== 8'd7) $display("prbs_injected_errors: counted %0d of 7", count);

    foreach (flip[i]) flip[i] = i >= 60 && i < 360;
    prbs_case(2, 7'h7f, 360, -1, count);
    check(count === 8'd255, "counter_saturation");

    // Stuck slicer
    for (int level = 0; level < 2; level++) begin
      restart(1'b1);
      override = 1'b1;
      override_q = level[0];
      wait_bits(120);
      check(error_count === 8'd0, $sformatf("stuck_at_%0d_search", level));
      wait_bits(40);
      check(error_count >= 8'd30 && error_count <= 8'd34, $sformatf("stuck_at_%0d_counting", level));
      wait_bits(260);
      check(error_count === 8'd255 && shifts == 0, $sformatf("stuck_at_%0d_saturates", level));
    end

    // Leaving test mode clears the count.
    @(negedge ref_clk) test = 1'b0;
    #1;
    check(error_count === 8'd0, "count_zero_outside_test");
    wait_bits(3);
    @(negedge ref_clk) test = 1'b1;
    wait_bits(60);
    check(error_count === 8'd0, "count_restarts_in_test");
    override = 1'b0;

    // DETECTOR CARRY-OVER
    // en_ed stays high in test mode, so a strong stream shows any level kept from bit to bit.
    restart(1'b1);
    pin_dbm = -40.0;
    start_at(0, 0);
    idle(2);
    prbs = 7'h4b;
    send_prbs(300);
    check(error_count === 8'd0, "prbs_strong_no_errors");
    pin_dbm = PIN_TEST;

    // TRIM SWEEP
    // The tester sees no LO, so it finds the most sensitive codes. The level falls in 3 dB steps from
    // PIN_SWEEP, each level trying the codes that were error-free at the one before, until none is.
    // Those codes usually form a run with the null at its middle and the IF band's edge at its ends,
    // so the code a quarter of the run from its upper end puts the IF near half the band edge. Codes
    // near their error threshold pass by chance, so the last level can also leave one code or codes
    // apart. Every try gets a fresh checker and more bits than the lock search, so a code that never
    // locks shows errors.
    for (int code = 0; code < 32; code++) passing[code] = 1'b1;
    for (int step = 0; step < SWEEP_STEPS; step++) begin
      level = PIN_SWEEP - 3.0 * step;
      for (int code = 0; code < 32; code++) begin
        tried[code] = passing[code];
        if (passing[code]) begin
          trim = 5'(code);
          restart(1'b1);
          pin_dbm = level;
          start_at(0, 0);
          idle(2);
          prbs = 7'h7f;
          send_prbs(160);
          sweep[code] = error_count;
          tried[code] = error_count === 8'd0;
        end
      end
      if (tried == '0) break;
      passing = tried;
      sweep_dbm = level;
    end
    best_start = 0;
    best_length = 0;
    run_start = 0;
    for (int code = 0; code <= 32; code++) begin
      if (code == 32 || !passing[code]) begin
        if (code - run_start > best_length) begin
          best_start = run_start;
          best_length = code - run_start;
        end
        run_start = code + 1;
      end
    end
    chosen = best_start + (3 * (best_length - 1) + 2) / 4;
    $display("trim sweep: lowest error-free level %.0f dBm, codes %b", sweep_dbm, passing);
    $display("trim sweep picks code %0d, IF %.2f MHz", chosen, if_hz(chosen) / 1e6);
    check(best_length > 0 && if_hz(chosen) > 1e6 && if_hz(chosen) < 40e6, "trim_sweep_if");

    check(outside_counts == 0, "count_zero_outside_test_mode");
    unknown_outputs = $countones(seen_unknown);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
