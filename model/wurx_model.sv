// Real-number model of the ilmen-wurx receive chain at IF envelope level, fitted to its blocks.
`timescale 1ns/1ps
`default_nettype none

module wurx_model (
  input  wire       en_fe, en_ed, en_lo,
  input  wire [1:3] rst_if,
  input  wire       smp_base, smp_sig, clk_slice,
  input  wire       carrier,       // transmitter keys the carrier
  input  real       pin_dbm,       // available power at the 50 ohm port while keyed
  input  real       lo_shift_hz,   // LO drift added to the code's fitted frequency
  input  wire [4:0] trim,
  output logic      q,
  output real       det_v          // detector output, for the step figure
);

  parameter real STEP_NS = 50.0;  // update step while the window is open
  parameter int  MAX_POINTS = 16;

  localparam real PI   = 3.141592653589793;
  localparam real F_RF = 400.0e6;

  // PARAMETERS FROM THE FIT
  real lo_hz [0:31];
  real baw_gain, baw_tau_s;
  real mixer_gain;
  real if_gain, if_low_hz, if_high_hz, if_order, if_test_hz;
  real transfer_in [1:MAX_POINTS];
  real transfer_out [1:MAX_POINTS];
  int  transfer_points;
  real det_n, det_gain, det_thermal_v, det_quiescent_v, det_slew_v_per_s, det_empty_tau_s, det_settle_tau_s;
  real slicer_vth_v, slicer_offset_v;
  real noise_n0_v2_hz, noise_if_bandwidth_hz, noise_det_bandwidth_hz, noise_det_v2;

  // STATE
  real gate_v;       // RF amplitude at the mixer's gate
  real if_in_v;      // differential IF amplitude at the amplifier input
  real if_out_v;     // and at the detector input
  real if_hz;
  real base_v, sig_v;
  realtime last_ns;
  int  seed;
  real noise_scale;  // 0 for noise-free runs
  real step_ns;      // 0 updates the open window at its control edges alone

  logic held_en_fe, held_en_ed, held_en_lo, held_base, held_sig, held_slice, held_carrier;
  logic [1:3] held_rst;
  real held_pin_dbm;

  // PARAMETER FILE
  localparam int SCALARS = 22;
  string scalar_name [0:SCALARS-1] = '{
    "baw_gain", "baw_tau_s", "mixer_gain", "if_gain", "if_low_hz", "if_high_hz", "if_order", "if_test_hz",
    "if_transfer_points", "det_n", "det_gain", "det_thermal_v", "det_quiescent_v", "det_slew_v_per_s",
    "det_empty_tau_s", "slicer_vth_v", "slicer_offset_v", "noise_n0_v2_hz", "noise_if_bandwidth_hz",
    "noise_det_bandwidth_hz", "noise_det_v2", "det_settle_tau_s"};
  real scalar_value [0:SCALARS-1];
  bit  seen_scalar [0:SCALARS-1];
  bit  seen_lo [0:31];
  bit  seen_in [1:MAX_POINTS];
  bit  seen_out [1:MAX_POINTS];

  task automatic store(input string name, input real value);
    int index;
    if ($sscanf(name, "lo_hz_%d", index) == 1) begin
      if (index >= 0 && index < 32) begin
        lo_hz[index] = value;
        seen_lo[index] = 1;
      end
    end else if ($sscanf(name, "if_transfer_in_%d", index) == 1) begin
      if (index >= 1 && index <= MAX_POINTS) begin
        transfer_in[index] = value;
        seen_in[index] = 1;
      end
    end else if ($sscanf(name, "if_transfer_out_%d", index) == 1) begin
      if (index >= 1 && index <= MAX_POINTS) begin
        transfer_out[index] = value;
        seen_out[index] = 1;
      end
    end else begin
      for (int k = 0; k < SCALARS; k++)
        if (name == scalar_name[k]) begin
          scalar_value[k] = value;
          seen_scalar[k] = 1;
        end
    end
  endtask

  task automatic read_parameters;
    string path, name;
    int    fd, count;
    real   value;
    if (!$value$plusargs("wurx_params=%s", path)) $fatal(1, "wurx_model: no +wurx_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wurx_model: cannot open %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) store(name, value);
      else if (count > 0 || !$feof(fd)) $fatal(1, "wurx_model: unreadable line in %s", path);
    end
    $fclose(fd);

    for (int k = 0; k < 32; k++)
      if (!seen_lo[k]) $fatal(1, "wurx_model: %s gives no lo_hz_%02d", path, k);
    for (int k = 0; k < SCALARS; k++)
      if (!seen_scalar[k]) $fatal(1, "wurx_model: %s gives no %s", path, scalar_name[k]);
    baw_gain = scalar_value[0];
    baw_tau_s = scalar_value[1];
    mixer_gain = scalar_value[2];
    if_gain = scalar_value[3];
    if_low_hz = scalar_value[4];
    if_high_hz = scalar_value[5];
    if_order = scalar_value[6];
    if_test_hz = scalar_value[7];
    transfer_points = int'(scalar_value[8]);
    det_n = scalar_value[9];
    det_gain = scalar_value[10];
    det_thermal_v = scalar_value[11];
    det_quiescent_v = scalar_value[12];
    det_slew_v_per_s = scalar_value[13];
    det_empty_tau_s = scalar_value[14];
    slicer_vth_v = scalar_value[15];
    slicer_offset_v = scalar_value[16];
    noise_n0_v2_hz = scalar_value[17];
    noise_if_bandwidth_hz = scalar_value[18];
    noise_det_bandwidth_hz = scalar_value[19];
    noise_det_v2 = scalar_value[20];
    det_settle_tau_s = scalar_value[21];

    if (transfer_points < 2 || transfer_points > MAX_POINTS)
      $fatal(1, "wurx_model: %0d points of the IF transfer", transfer_points);
    for (int k = 1; k <= transfer_points; k++)
      if (!seen_in[k] || !seen_out[k]) $fatal(1, "wurx_model: %s gives no IF transfer point %0d", path, k);
    if (baw_tau_s <= 0 || det_slew_v_per_s <= 0 || det_empty_tau_s <= 0 || det_settle_tau_s <= 0 || det_n <= 0
        || if_order < 1)
      $fatal(1, "wurx_model: a time constant, slew, slope or order is not positive");
  endtask

  // CHAIN EQUATIONS
  function automatic real port_v(input real p_dbm);
    return $sqrt(0.1 * $pow(10.0, p_dbm / 10.0));  // matched port, half the EMF
  endfunction

  function automatic real band_pass(input real f);
    real factor, x_low, x_high;
    factor = $sqrt($pow(2.0, 1.0 / if_order) - 1.0);
    x_low = f / (if_low_hz * factor);
    x_high = f * factor / if_high_hz;
    return if_gain * $pow(x_low / $sqrt(1.0 + x_low * x_low), if_order) / $pow($sqrt(1.0 + x_high * x_high), if_order);
  endfunction

  // Large-signal transfer measured at if_test_hz, scaled to the IF by the small-signal band-pass.
  real ratio_hz = -1.0, ratio;  // the band-pass ratio of the last IF, kept because the IF moves slowly

  function automatic real if_amplifier(input real amplitude, input real f);
    real x;
    if (f != ratio_hz) begin
      ratio = band_pass(f) / band_pass(if_test_hz);
      ratio_hz = f;
    end
    x = amplitude * ratio;
    if (x <= 0.0) return 0.0;
    if (x <= transfer_in[1]) return x * transfer_out[1] / transfer_in[1];
    if (x >= transfer_in[transfer_points]) return transfer_out[transfer_points];
    for (int k = 1; k < transfer_points; k++)
      if (x < transfer_in[k + 1])
        return transfer_out[k] * $pow(transfer_out[k + 1] / transfer_out[k],
                                      $ln(x / transfer_in[k]) / $ln(transfer_in[k + 1] / transfer_in[k]));
    return transfer_out[transfer_points];
  endfunction

  // ln I0(x) by the polynomials of Abramowitz and Stegun 9.8.1 and 9.8.2, within 2e-7 relative
  function automatic real ln_i0(input real x);
    real t;
    t = x / 3.75;
    if (t < 1.0) begin
      t = t * t;
      return $ln(1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492 + t * (0.2659732
                          + t * (0.0360768 + t * 0.0045813))))));
    end
    t = 1.0 / t;
    return x - 0.5 * $ln(x) + $ln(0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565
                                 + t * (0.00916281 + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633
                                 + t * 0.00392377))))))));
  endfunction

  function automatic real detector_step(input real amplitude);
    real slope;
    slope = det_n * det_thermal_v;
    return det_gain * slope * ln_i0(amplitude / 2.0 / slope);
  endfunction

  // Step over its noise, as in the square-law estimate: k A^2/2 with variance
  // k^2 (2 A^2 N0 Bv + 2 N0^2 Bif Bv), plus the detector's own noise.
  function automatic real sample_sigma(input real amplitude);
    real k;
    k = det_gain / (8.0 * det_n * det_thermal_v);
    return $sqrt(k * k * (2.0 * amplitude * amplitude * noise_n0_v2_hz * noise_det_bandwidth_hz
                          + 2.0 * noise_n0_v2_hz * noise_n0_v2_hz * noise_if_bandwidth_hz * noise_det_bandwidth_hz)
                 + noise_det_v2);
  endfunction

  function automatic real gauss;
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // TIME STEP
  // Every input is held over the interval since the last update, so each update integrates exactly
  // the first-order BAW envelope and the detector with its inputs piecewise constant.
  task automatic advance;
    real dt, target, slope, rate, y;
    dt = ($realtime - last_ns) * 1.0e-9;
    last_ns = $realtime;
    if (dt <= 0.0) return;

    if_hz = lo_hz[trim] + lo_shift_hz - F_RF;
    if (if_hz < 0.0) if_hz = -if_hz;
    if_in_v = (held_en_fe && held_en_lo) ? mixer_gain * gate_v : 0.0;
    if_out_v = (held_en_fe && held_rst == 3'b000) ? if_amplifier(if_in_v, if_hz) : 0.0;

    // Detector: dv/dt = S (exp((T - v)/m) - 1), so it rises fast and falls at the tail's slew S,
    // and settles with m/S, the fitted time constant. With y = exp((v - T)/m), dy/dt = (S/m)(1 - y).
    if (held_en_ed) begin
      target = det_quiescent_v + detector_step(if_out_v);
      slope = det_slew_v_per_s * det_settle_tau_s;
      rate = 1.0 / det_settle_tau_s;
      y = (det_v - target) / slope;
      if (y < -600.0) y = -600.0;
      if (y > 600.0) y = 600.0;
      y = 1.0 - (1.0 - $exp(y)) * $exp(-rate * dt);
      det_v = target + slope * $ln(y);
    end else begin
      det_v = det_v * $exp(-dt / det_empty_tau_s);
    end

    target = held_carrier ? baw_gain * port_v(held_pin_dbm) : 0.0;
    gate_v = target + (gate_v - target) * $exp(-dt / baw_tau_s);

    if (held_base) base_v = det_v;
    if (held_sig) sig_v = det_v;
  endtask

  // EVENTS
  task automatic update;
    advance();
    if (held_base && !smp_base) base_v = det_v + noise_scale * sample_sigma(if_out_v) * gauss();
    if (held_sig && !smp_sig) sig_v = det_v + noise_scale * sample_sigma(if_out_v) * gauss();
    if (!held_slice && clk_slice) q = (sig_v - base_v) > (slicer_vth_v + slicer_offset_v);
    held_en_fe = en_fe;
    held_en_ed = en_ed;
    held_en_lo = en_lo;
    held_rst = rst_if;
    held_base = smp_base;
    held_sig = smp_sig;
    held_slice = clk_slice;
    held_carrier = carrier;
    held_pin_dbm = pin_dbm;
  endtask

  initial begin
    read_parameters();
    if (!$value$plusargs("wurx_seed=%d", seed)) seed = 1;
    if (!$value$plusargs("wurx_noise_scale=%f", noise_scale)) noise_scale = 1.0;
    if (!$value$plusargs("wurx_step_ns=%f", step_ns)) step_ns = STEP_NS;
    gate_v = 0.0;
    det_v = 0.0;
    base_v = 0.0;
    sig_v = 0.0;
    q = 1'b0;
    last_ns = 0;
    {held_en_fe, held_en_ed, held_en_lo, held_base, held_sig, held_slice, held_carrier} = '0;
    held_rst = 3'b111;
    held_pin_dbm = -200.0;
  end

  always @(en_fe, en_ed, en_lo, rst_if, smp_base, smp_sig, clk_slice, carrier, pin_dbm) update();

  // Between windows nothing needs a step, because each update integrates exactly over any interval.
  // Inside the window the step follows the resonator's envelope. A carrier keyed for whole bits has
  // settled by the window, so a bit-error curve can run with no step there (+wurx_step_ns=0).
  always begin
    if (!(en_fe || en_ed) || step_ns <= 0.0) begin
      @(posedge en_fe or posedge en_ed);
    end else begin
      #(step_ns);
      advance();
    end
  end

endmodule

`default_nettype wire
