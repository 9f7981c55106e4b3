Chain model
===========

The chain model (``model/wurx_model.sv``) follows the carrier's envelope through the receiver in real
numbers. Its parameters come from short block runs at the corner being judged, which
``benches/blocks.py`` makes and ``model/fit.py`` fits. The ``fit`` bench stops there and prints the
parameters. The ``model`` bench goes on to decode 10,000 bits through the RTL sequencer and to compare
the detector step with the transistors, and the ``sequencer`` bench runs the sequencer's testbench
around a model fitted at tt.

Equations
---------

The model is updated at each control edge and every 50 ns inside the window. Every input is held over
the interval since the last update, so each first-order state is integrated exactly.

- Port: a matched 50 ohm port gives ``v_port = sqrt(0.1 * 10^(P/10))``, half the source EMF.
- Resonator and divider: the RF gate amplitude settles toward ``G_baw * v_port`` with the time constant
  ``tau_baw`` while the carrier is keyed, and back to zero when it is not.
- Mixer: ``A_if = G_mix * v_gate`` while en_fe is high.
- IF: ``f_if = |f_lo(code) + shift - 400 MHz|``, with ``f_lo`` read from the code table.
- IF amplifier: the measured large-signal transfer at 20 MHz, scaled to ``f_if`` by a band-pass of
  order ``n`` with gain ``G_if`` and -3 dB edges ``f_low`` and ``f_high``. Its output is zero while any
  ``rst_if`` is high, since each stage's coupled gates are shorted then.
- Detector: ``step = k * n Vt * ln I0(A / (2 n Vt))``. While en_ed is high the output obeys
  ``dv/dt = S (exp((v_target - v)/m) - 1)``, so it rises quickly, falls at the tail's slew ``S`` and
  settles with ``m/S``. While en_ed is low it empties with its own time constant.
- Samples: smp_base and smp_sig track the detector. At each falling edge the held value gets seeded
  Gaussian noise, with the variance of a square-law detector fed by the noise density ``N0`` of
  ``.noise`` (measure/sensitivity.py) plus the detector's own output noise.
- Slicer: at the rising edge of clk_slice, ``q = sig - base > Vth + offset``.

Parameters
----------

==================================  ================================================================
Parameter                           Block run
==================================  ================================================================
lo_hz_00 to lo_hz_31                ring with its mixer load, every code (trim deck)
lo drift                            the code nearest a 20 MHz IF at two further temperatures
baw_gain, baw_tau_s                 .ac of port, resonator and divider; tau from the -3 dB width
mixer_gain                          transient with the ring as LO and the IF amplifier as load
if_gain, if_low_hz, if_high_hz      .ac of the IF amplifier loaded by the detector, fitted band-pass
if_transfer_in/out_N                transient of the IF amplifier and detector at 8 amplitudes
det_n, det_gain, det_slew, settle   the same transient: law, tail slew, settling and emptying
slicer_vth_v, slicer_offset_v       slicer threshold search at 0.55 V and at the detector level
noise_n0_v2_hz, bandwidths          .noise with the LO device held on (noise bench's deck)
==================================  ================================================================

The fit's own tests (tests/test_fit.py) feed it signals with known gains, band edges, offsets and laws,
and garbled or missing runs that must fail. tests/test_model.py runs the model in Icarus on a
staircase against the chain equations, on a clean stream, and with a missing parameter or file, which must stop it.

Agreement
---------

The transistor steps come from one transient of the port, resonator, mixer, ring, IF amplifier and
detector at the corner's code. The carrier steps from -55 to -50 to -45 dBm inside one window, each
level held until the resonator is within 0.2 dB of settled, and each step is read against the baseline
at tick 52. The model gets the same stimulus. The largest difference is model.step_error_db. At ff_hot
the resonator peaks at 400.4 MHz, so the carrier sits on its slope and the trapezoidal step shifts its
gain. The staircase is therefore run at 14 ps.
