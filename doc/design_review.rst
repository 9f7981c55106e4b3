Design review
=============

The plan was reviewed before design work. The table keeps each finding, its failing case, its severity, the fix and the test or run that covers it. Coverage that is not built yet is written as such.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector step at -55 dBm was taken from the differential amplitude, so it was about twice too large.
     - serious
     - Step is n Vt ln I0(a / n Vt) with a = A/2; port to detector at least 53 dB.
     - benches/stepif.sp by hand at tt (110 mV at 6 mV IF input); the row is pending.
   * - R2
     - Chain gain moved about 10 dB over corners because gain rested on a fixed current times a poly resistance.
     - serious
     - Gain by ratios or a constant-gm current.
     - Not yet measured over corners; pending.
   * - R3
     - Stage 3 captured the IF's instantaneous value at its release.
     - serious
     - A poly resistor from each coupled gate to its bias beside the reset switch.
     - In wurx_ifamp; the phase sweep of benches/stepif.sp by hand at tt.
   * - R4
     - The gate-level sequencer inside the chain run would exceed the run limit.
     - serious
     - Two runs, chain with RTL in d_cosim plus the gate-level sequencer alone.
     - The gate netlist is built by make; decode55 is pending.
   * - R5
     - A 100 ps transient step detunes the BAW.
     - serious
     - At most 20 ps while the carrier is on; measure/ngshared.py limits the step per interval through libngspice.
     - Pending with the noise bench.
   * - R6
     - CI would not finish on two cores.
     - serious
     - Short keyed benches, CPU time printed.
     - Pending with the chain benches.
   * - R7
     - A mismatch row of identical counts is refused.
     - serious
     - margin_mv printed beside the count (measure/bits.py, decision_margin).
     - Pending with the mismatch bench.
   * - R8
     - Clocked flops miss the 40 uW stretch.
     - minor
     - Once-per-bit registers behind sky130_fd_sc_hd__dlclkp_1.
     - In rtl/wurx_seq.sv; power pending.
   * - R9
     - NMOS-input StrongARM too slow at low common mode at ss.
     - serious
     - PMOS-input StrongARM, low-threshold sample-and-hold gates.
     - slicer_decision row, 6.5 ns worst at ss_cold.
   * - R10
     - Detector output floats high at power-up.
     - serious
     - Output pulled low while rst_n is low; benches start from reset.
     - In wurx_envdet; decode55 pending.
   * - R11
     - RF-gate bias sags between windows.
     - serious
     - Gate-bias leg stays on.
     - In wurx_mixer; decode55 pending.
   * - R12
     - A trim search can pick a stalled code.
     - minor
     - Swing checked and measurements cleared for every code.
     - benches/trim.sp prints swing_min_v (1.45 V at tt, by hand).
   * - R13
     - A width-ratio Vth grows with common mode.
     - minor
     - Vth checked over 0.35 to 0.75 V.
     - slicer_vth_low and slicer_vth_high rows.

Second review
-------------

A second reading of the plan, with no simulation, gave four more cases.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Fix
     - State
   * - 1
     - A self-synchronising PRBS7 checker counts no errors when the slicer is stuck at 0, so a dead part passes.
     - Seed a local generator from seven received bits, let it run free, count every bit as an error while the seed is all zero.
     - Not built yet (test mode is pending); the rule is kept in signoff/pending.
   * - 2
     - A transmitter whose bit edge falls near tick 60 loses every isolated 0.
     - Send the wake word twice, the copy half a bit later.
     - Still open, listed in signoff/pending.
   * - 3
     - The tester cannot see which trim code puts the IF near 20 MHz, and a code at the edge of the band goes deaf after drift.
     - Bring out a divided LO in test mode, or find the null with a swept strong carrier.
     - Not built yet (test mode is pending), listed in signoff/pending.
   * - 4
     - smp_sig fell on the same edge as en_fe and en_ed, so skew could let the IF path collapse while the signal sample was still tracking.
     - smp_sig now falls at tick 64, one tick ahead of the enables.
     - Fixed in rtl/wurx_seq.sv and checked by the sequencer bench.
