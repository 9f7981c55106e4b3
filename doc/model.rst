Chain model
===========

The chain model (``model/wurx_model.sv``) follows the carrier's envelope through the receiver in real
numbers. Its parameters come from short block runs at the corner being judged, which
``benches/blocks.py`` makes and ``model/fit.py`` fits. The ``fit`` bench stops there and prints the
parameters. The ``model`` bench goes on to decode 10,000 bits through the RTL sequencer, to run a
bit-error curve and to compare the detector step with the transistors. The ``ber_check`` bench puts
the transistor chain at the curve's 1e-3 level, and the ``sequencer`` bench runs the sequencer's
testbench around a model fitted at tt.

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

Bit-error curve
---------------

The sensitivity that the datasheet gives counts the sample noise, the slicer's threshold and its
offset together. The model bench sends a PRBS15 stream of whole bits to the model alone, 10,000 bits
at each level from -75 to -55 dBm in 1 dB steps, in one Icarus run after two idle frames. The
testbench replays the sequencer's window from the RTL's own tick constants without its clock, which
was most of the stream's cost. Because a bit keyed whole has settled the resonator by tick 40, the
model updates at the control edges alone (``+wurx_step_ns=0``). At ff_hot this gave the same error
counts as the 50 ns step in a third of the time, and a unit test holds the two equal.

Each held difference is decided three times, so the three curves share their noise:

- at the fitted threshold, ``slicer_vth_v + slicer_offset_v`` (the model's own q, which must agree);
- at that threshold raised by three sigma of the slicer's offset, which costs the '1's (``up``);
- at that threshold lowered by three sigma, which costs the '0's (``down``).

The offset sigma is Pelgrom's law on the slicer's input pair, computed in the fit from the netlist
that is simulated and the kit's model files. Each side's gate area A (154 um2 on sig and 126 um2 on
base, in the schematic and in the extraction) gives k / sqrt(A), where k is the kit's sw_mm_vth0
coefficient of the pair's device times its mismatch_factor (10.89 mV um for the low-Vt PMOS). The
two sides give 1.31 mV, so the shift is 3.92 mV. The latch and reset devices are left out. By the
slicer's own design notes the latch PMOS add about 0.45 mV each at the input, which would raise the
sigma to about 1.46 mV.

The level is read as follows:

- The error rate at a level is its errors over its 10,000 bits, '1's and '0's together.
- The crossing lies between the strongest level whose rate is above 1e-3 and the next level up, so a
  curve that dips and rises again is read at its last rise. log10 of the rate is interpolated
  linearly in dBm between the two.
- A level with no error counts as one error. The logarithm then stays finite, and the crossing can
  only move towards the stronger level.
- A curve still above 1e-3 at -55 dBm, or already at or below it at -75 dBm, has no level. Its
  figure reads 99 dBm and fails its row.

=========================  ===================================================================
Figure                     Meaning
=========================  ===================================================================
ber_errors_mNN             errors of 10,000 bits at -NN dBm, fitted threshold
ber_errors_up_mNN          the same bits at the threshold raised by three sigma
ber_errors_down_mNN        the same bits at the threshold lowered by three sigma
ber_level_dbm              the 1e-3 level at the fitted threshold (row sensitivity_ber)
ber_level_up_dbm           the 1e-3 level of the raised threshold
ber_level_down_dbm         the 1e-3 level of the lowered threshold
ber_level_3sigma_dbm       the higher of the two, the offset that hurts (stretch row)
slicer_offset_sigma_mv     the offset sigma from the input pair
cpu_curve_s                CPU time of the curve's Icarus run
=========================  ===================================================================

Transistor check
----------------

The ``ber_check`` bench runs at ff_hot, the worst corner of the .noise estimate. It makes its own
block runs and fit, runs the same curve, and reads the same 1e-3 level. The model and the transistor
chain then both get a '1' in the first window after reset and a '0' after it, at that level and the
fitted code, with no noise and the carrier keyed only from tick 40 to 65 (the window). The
transistor chain is decode.py's deck with the sequencer's RTL in d_cosim, run at 14 ps while the
carrier is on and stopped once the '0' has been read. The bench prints sig - base of both bits from
the transistors and from the model, their ratio in dB on the '1', and whether the slicer decided each
bit right. The row ber_check_agreement holds the '1' within 2 dB of the model.

Results
-------

The figures below are from ``signoff sim signoff/wurx.toml model --corner CORNER`` and
``signoff sim signoff/wurx.toml ber_check --corner ff_hot`` at commit 0e302d7, with the drawn
detector, sample-and-hold and slicer from their extraction and the rest from the schematic.

==============================  ======  =======  ======
Figure                          tt      ss_cold  ff_hot
==============================  ======  =======  ======
code                            9       31       4
slicer threshold + offset (mV)  12.32   11.36    13.34
offset sigma (mV)               1.31    1.31     1.31
ber_level_dbm                   -69.6   -69.3    -64.2
ber_level_up_dbm                -68.6   -68.5    -63.4
ber_level_down_dbm              -70.5   -70.1    -65.4
ber_level_3sigma_dbm            -68.6   -68.5    -63.4
cpu_curve_s                     38      38       38
==============================  ======  =======  ======

No '0' was taken for a '1' at the fitted threshold at any corner, so every error of the curve is a
missed '1'. Raising the threshold by three sigma is the direction that hurts at every corner. The
ff_hot curve sits about 5 dB above the others because its detector step is smallest there, and it
lies 4.5 dB above the .noise estimate of that corner (-68.7 dBm).

At ff_hot the noise-free transistor chain at -64.2 dBm and code 4 gave sig - base of 21.90 mV for the
'1' and 1.00 mV for the '0', against 19.88 and 0.48 mV from the model. That puts the '1' 0.84 dB
above the model. The slicer decided both bits right in both. The bench took 596 s of CPU: 77 s of
block runs, 39 s for the curve and 479 s for the chain's 260k steps.
