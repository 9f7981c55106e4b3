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
     - Project row step_min_55 (stepif bench, IF 1, 20 and 40 MHz at four phases): 97 mV at ff_hot, the worst corner. decode55 at tt.
   * - R2
     - Chain gain moved about 10 dB over corners because gain rested on a fixed current times a poly resistance.
     - serious
     - Gain by ratios or a constant-gm current.
     - noise bench: port to detector input 61.6, 60.8 and 57.1 dB small-signal at tt, ss_cold and ff_hot (4.5 dB spread), pedestal 1.8, 1.1 and 2.3 mV; decode50 decodes at ff_hot.
   * - R3
     - Stage 3 captured the IF's instantaneous value at its release.
     - serious
     - A poly resistor from each coupled gate to its bias beside the reset switch.
     - In wurx_ifamp. stepif's four IF phases differ by at most 24 mV of 109 (ff_hot, 1 MHz); the full-bit carrier phase sweep is a make target (doc/outside_ci.rst).
   * - R4
     - The gate-level sequencer inside the chain run would exceed the run limit.
     - serious
     - Two runs, chain with RTL in d_cosim plus the gate-level sequencer alone.
     - decode55: 24.7 CPU-minutes with the gate-level run; make chain-transistors compares the all-transistor power (doc/outside_ci.rst).
   * - R5
     - A 100 ps transient step detunes the BAW.
     - serious
     - At most 20 ps while the carrier is on; measure/ngshared.py limits the step per interval through libngspice.
     - Project rows baw_tran_gain_low and _high: 0.034, -0.036 and 0.051 dB at tt, ss_cold and ff_hot, 2.8 to 3.4 us after keying, 5 ps step.
   * - R6
     - CI would not finish on two cores.
     - serious
     - Short keyed benches, CPU time printed.
     - CPU time of every bench in the README; CI's wall time is recorded there after the first whole run.
   * - R7
     - A mismatch row of identical counts is refused.
     - serious
     - margin_mv printed beside the count (measure/bits.py, decision_margin).
     - mismatch bench prints margin_mv; 40 samples at ss_cold give distinct margins at 0 and 70 C.
   * - R8
     - Clocked flops miss the 40 uW stretch.
     - minor
     - Once-per-bit registers behind sky130_fd_sc_hd__dlclkp_1.
     - decode55: logic 2.4 uW of 32.1 uW at tt.
   * - R9
     - NMOS-input StrongARM too slow at low common mode at ss.
     - serious
     - PMOS-input StrongARM, low-threshold sample-and-hold gates.
     - slicer_decision row, 6.5 ns worst at ss_cold.
   * - R10
     - Detector output floats high at power-up.
     - serious
     - Output pulled low while rst_n is low; benches start from reset.
     - decode55 and decode50 start from reset with two idle bits and read both as 0.
   * - R11
     - RF-gate bias sags between windows.
     - serious
     - Gate-bias leg stays on.
     - decode55's idle and '0' bits; the no-input pedestal of stepif and noise.
   * - R12
     - A trim search can pick a stalled code.
     - minor
     - Swing checked and measurements cleared for every code.
     - trim prints every code's swing (smallest 1.35 V at ss_cold); the search in decode50 skips codes under 0.9 vdd.
   * - R13
     - A width-ratio Vth grows with common mode.
     - minor
     - Vth checked over 0.35 to 0.75 V.
     - slicer_vth_low and slicer_vth_high rows.

Review of the first-cut circuits
--------------------------------

The first-cut blocks were read and their benches run at all three corners. Each finding below has its fix and the rows or runs that cover it. Figures are from the final CI run listed in the README unless a run is named.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ring spans only 210 to 337 MHz at ss_cold, so no code places the IF in band.
     - serious
     - lvt pull-downs in the stages and a DAC of 16 fixed and 31 trimmed 80 nA units. Every corner and temperature end has at least 6 codes in band, with steps of at most 12.5 MHz.
     - trim_range, trim_codes and trim_step at six points. drift_if_low and drift_if_high at each corner.
   * - C2
     - The detector carries a level from one bit to the next, so the second '1' of 0110 loses a third to a half and a '0' after a '1' reads far negative.
     - serious
     - The detector empties its hold capacitor while en is low, so every window starts from ground. smp_sig also tracks with smp_base, so the sig capacitor starts each signal sample from the baseline.
     - carry_idle_low, _high, carry_zero_after_low, _high and carry_second_one at every corner, from the carry bench (an idle frame, then 0110).
   * - C3
     - The BAW's transient gain was measured before it settled.
     - serious
     - Measured 2.8 to 3.4 us after the carrier is keyed on, at a 5 ps step.
     - baw_tran_gain_low and _high at every corner.
   * - C4
     - A failed measurement keeps its old value, so a slicer that never decides could pass.
     - serious
     - Every deck presets each measured value to a failing one and checks it. The slicer bench reads a missing decision as 1000 ns. The Python benches read waveforms and stop on a missing figure.
     - Each bench's figures. The planted slicer fault fails slicer_vth_high and slicer_decision.
   * - C5
     - The trim bench took 520 s a point.
     - serious
     - It measures from 130 ns over 12 ns, at 30 to 43 s a point, and prints its CPU time at each of the six points.
     - trim's cpu_s. CI's wall time.
   * - C6
     - IF-fed controls came from ideal sources, and smp_sig fell a tick late.
     - minor
     - stepif, carry and mismatch drive their controls through kit buffers on the sequencer's ticks. stepif and carry run an idle frame before the measured one.
     - step_min_55, pedestal_55, the carry rows, mismatch_decode.
   * - C7
     - The mixer's output noise is 100 nV/rtHz against its 55 nV/rtHz budget.
     - minor
     - The noise bench prints each contributor. The budget as built and its reason are in the noise budget note.
     - sensitivity at every corner.
   * - C8
     - The IF amplifier's step falls with IF.
     - minor
     - The smallest step at -55 dBm over 1, 20 and 40 MHz and four phases is held to at least 40 mV.
     - step_min_55 at every corner.
   * - C9
     - S11 at 400 MHz varies over corners.
     - minor
     - Printed per corner by the noise bench, and given in the README.
     - noise bench.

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
     - Built with the re-acquiring checker of D1. The stuck-at-0 and stuck-at-1 cases of the sequencer bench saturate the count.
   * - 2
     - A transmitter whose bit edge falls near tick 60 loses every isolated 0.
     - The frame shift of D5 in place of a second copy of the wake word.
     - Sequencer bench cases of D5.
   * - 3
     - The tester cannot see which trim code puts the IF near 20 MHz, and a code at the edge of the band goes deaf after drift.
     - Bring out a divided LO in test mode, or find the null with a swept strong carrier.
     - A level and code sweep in test mode (X4). drift_if_low and drift_if_high hold the code whose IF is nearest 20 MHz at 27 C, not the code that the search picks.
   * - 4
     - smp_sig fell on the same edge as en_fe and en_ed, so skew could let the IF path collapse while the signal sample was still tracking.
     - smp_sig now falls at tick 64, one tick ahead of the enables.
     - Fixed in rtl/wurx_seq.sv and checked by the sequencer bench.

Review of the plan for corners, layout, model and logic
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A PRBS7 checker that seeds once from seven received bits counts a good part as failing after idle bits or one wrong seed bit, and an all-zero seed never locks.
     - serious
     - While unlocked the checker reloads from the last seven received bits after each mismatch, locks after 16 matches in a row and never on an all-zero generator, counts only while locked, and counts every bit after 127 bits without lock.
     - Sequencer bench cases prbs_after_2_idle, prbs_after_9_idle, prbs_after_24_idle, prbs_error_in_seed, prbs_slip, prbs_injected_errors, stuck_at_0_counting, stuck_at_0_saturates, stuck_at_1 and counter_saturation. The planted fault seq_checker_zero_lock.
   * - D2
     - The circuit fault that must move a model figure cannot fail model_agreement, because the model bench refits the faulty circuit.
     - serious
     - The fit bench prints the fitted parameters, with project rows on the IF amplifier's fitted gain and band edges, and the IF amplifier fault is aimed at one of them. No fault names a chain or model bench.
     - The [[fault]] entries in signoff/wurx.toml.
   * - D3
     - CI would pass 200 CPU-minutes once the chain benches, trim, drift, DRC, LVS and the faults are added.
     - serious
     - Every chain bench is estimated as transistors times time steps times 10 us before it is registered, the carrier is keyed only from tick 42 to 64 of a '1', the step grows outside the burst, and every fault aims at a short bench. The model's three transistor steps come from one carrier staircase of front end and detector.
     - The CPU table in the README, with each estimate beside the measured time, and CI's wall time.
   * - D4
     - A drawn block's configuration of kind analog cannot include the chain's limits file of kind models.
     - serious
     - Each drawn block has signoff/wurx_envdet.toml, signoff/wurx_sh.toml or signoff/wurx_slicer.toml, which includes the locked limits file of its own name and adds one row on that block alone.
     - signoff run on each of the three configurations.
   * - D5
     - A transmitter whose bit edges fall near tick 60 merges two bits in one window, so a wake word with both 01 and 10 is never found.
     - serious
     - Outside test mode the sequencer shifts its frame by 50 ticks after 32 bits without a wake match, and stops shifting once wake is set.
     - Sequencer bench cases shift_every_32_bits, wake_merged_before_shift, wake_after_shift and no_shift_after_wake, around the model. ``make tick60`` runs the wake word with its edges at tick 60 on the transistor chain (doc/outside_ci.rst).
   * - D6
     - The lock holds 14 binding rows and 2 stretch rows, not 13.
     - minor
     - We count 14.
     - The lock, and the datasheet's table.
   * - D7
     - A sequencer bench around the model with no corner has no fitted parameters, because benches share no results.
     - minor
     - The sequencer bench runs its own block runs and fit at tt, where its rows are held.
     - sequencer_bench and sequencer_reset.

Findings of the crossings and the test-mode cases
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ff devices with high resistance and capacitance, 1.5 V and 70 C, the no-input pedestal read 4.31 mV, because the detector was still settling from its reset at the baseline sample.
     - minor
     - The detector is enabled with the front end at tick 40.
     - pedestal_55 and the carry rows at every corner. The crossing table (doc/crossings.rst).
   * - X2
     - The IF reset passed most of the IF, so at strong inputs the baseline rose with the signal and the step fell (46 mV at ss_cold for a 49 mV IF).
     - serious
     - A PMOS between the two coupled gates of each IF stage while its reset is high.
     - The carry rows in test mode, whose whole bits are keyed 15 dB above the -55 dBm level, at every corner.
   * - X3
     - In test mode the detector is not emptied, and the sig hold capacitor kicked the baseline of the bit after a '1' by -3.6 mV at ss_cold.
     - minor
     - In test mode smp_sig tracks from tick 30.
     - carry_zero_after_low in test mode.
   * - X4
     - The tester cannot see the LO, and at -50 dBm every code decodes, so a trim sweep at one level cannot find the band.
     - minor
     - The tester lowers the level in 3 dB steps until no code is error-free, and takes the code a quarter of the way from the upper end of the last error-free run of codes, which usually has the null at its middle.
     - Sequencer bench case trim_sweep_if.

Review of the built receiver
----------------------------

The landed receiver was read in full and run in cases that its own benches do not make (late and early whole-bit carriers, strong and weak inputs, the wake word, the ring with wiring added, selectivity, supply steps and an interferer at 433.92 MHz).

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The ring's stage nodes carried about 5 fF of gates and junctions and no wiring. With 0.5 fF more on each, ss_cold at 0 C fell from 272 to 377 MHz to 232 to 332 MHz, and with 1 fF to 202 to 296 MHz, so no code put the IF in band.
     - serious
     - The stages are three times as wide, sized for 1.5 fF of wiring on n1 and n2 and 2 fF on n3, and the schematic holds the trim, drift and start-up rows with that wiring doubled. The ring is then drawn with its stage core kept compact, and the chain benches simulate its extraction.
     - trim_range, trim_codes, trim_step, drift_if_low, drift_if_high and lo_startup on the extracted ring at every corner, and the ring's own rows in its configuration.
   * - E2
     - The sensitivity estimate left out the slicer's threshold. Noise-free at ff_hot the chain gave 37.7 mV at -62 dBm and 15.6 mV at -66 dBm against a 12.6 mV threshold, where the estimate read -68.7 dBm.
     - serious
     - The model bench adds a bit-error curve at each corner with the fitted noise, threshold and offset, and reads the level where it crosses 1e-3, also with the slicer offset at three sigma. A noise-free transistor chain run at that level at ff_hot compares its step with the model's.
     - sensitivity_ber at every corner, and ber_agreement at ff_hot. The datasheet gives both sensitivities.
   * - E3
     - CI took about 240 CPU-minutes, the gate-level power run alone about 50, and make stopped at the first failing configuration, which hid the drawn blocks' verdicts.
     - serious
     - The chain benches simulate the drawn blocks with each transistor's fingers merged, the patterns start in the first window after reset, the carrier is keyed and finely stepped only until the signal sample, and the gate-level power run covers the one bit over which both power shares are averaged. Every configuration runs before make fails.
     - The CPU table in the README, from the CI run that it names.
   * - E4
     - A 433.92 MHz interferer lands inside the IF band when the LO sits above the carrier (tt's code 9 at 418.4 MHz), and the receiver goes deaf near -51 dBm of it.
     - serious
     - Not built yet. The trim bench prints how many codes put the LO between 360 and 385 MHz at each corner and temperature end, where 433.92 MHz falls outside the IF band, as the start of the LO placement.
     - codes_lo_360_385 of the trim bench (printed, no row). No selectivity figure or interferer model yet.
   * - E5
     - The datasheet's generator imported matplotlib, which requirements.txt did not install, and the failure notes named runs by a folder of the machine that ran them.
     - minor
     - requirements.txt installs matplotlib, and every run in the documents is named by its command and commit.
     - .ci/run on a clean clone with an empty HOME.
   * - E6
     - The sampled difference follows the supply. A +20 mV step between the baseline and the signal sample reads every '0' of 000110 at tt as a '1' (13.6 to 14.3 mV), because the IF amplifier's levels are set from vdd and the detector follows its outputs.
     - serious
     - The detector's hold capacitor and both sample capacitors are returned to vdd, the rail that sets the IF amplifier's output level, and the detector's followers sit in an isolated p-well on their source, so the detector follows its input one to one. The tail grew from 2 to 4 units to keep the no-input pedestal low. A 20 mV step now moves sig - base of a '0' by at most 0.19 mV at tt and ff_hot and 2.74 mV at ss_cold, where the detector sits at 0.10 V with the drawn IF amplifier (CI run of f55a2ba).
     - supply_step (supply.step_shift_mv at most 3.3 mV) and supply_decisions at every corner, on the extracted detector and S/H.

Review of the plan for the drawn RF core and front end
------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Magic extracts one device a drawn finger, so drawing every block would take the chain from about 215 devices to about 360 and CI to about 300 CPU-minutes.
     - serious
     - The chain configuration simulates each drawn block from Magic's extraction with the parallel fingers of each transistor merged into one device (layout/merge_fingers.py), with every capacitor kept. The slicer bench gives the same figures to 0.01% on it in half the CPU time.
     - The CPU table in the README, with device counts of the extraction and of the merged netlist.
   * - F2
     - The IF amplifier's coupling capacitors' bottom plates and wiring take its upper edge from 46 MHz to about 37 to 40 MHz at ss_cold once it is drawn.
     - serious
     - The stages were sized with 12 fF of plate and 13 fF of wiring on each coupled node, stated in the netlist: smaller pairs, loads, bleed fingers and differential shorts, and tails of 9 uA where they were 8. The layout runs the signal north to south with each stage's next coupling capacitors right under it, and its coupled nodes carry 3.6 to 7 fF beyond that estimate. On the extraction the upper edge is 45.3 to 48.2 MHz.
     - if_gain, if_band_low and if_band_high on the extracted IF amplifier at every corner, and its own row, ifamp_gain_20mhz.
   * - F3
     - The trim DAC's 0.5 by 0.25 um unit fingers had about 37% current sigma, so the 15 to 16 carry reversed on about 31% of dies.
     - serious
     - Unit fingers of 0.5 by 2 um at 167 nA, and a bench of the trim code over 40 mismatch samples.
     - trim_monotonic and trim_step_mismatch at ss_cold and ff_hot, 40 samples each.
   * - F4
     - The drawn divider and the IF amplifier's input plate take about 0.3 dB off mixer_if_50, which has no margin.
     - serious
     - Not built yet: the mixer and the IF amplifier are not drawn.
     - mixer_if_50, on the schematic today.
   * - F5
     - A bias layout beside the mirror units would move units that sit in other blocks.
     - serious
     - Not built yet: the bias block is not drawn, and keeps its boundary when it is.
     - The ring's and detector's LVS.

Review of the drawn ring
------------------------

The landing with the drawn ring was read, CI was run on a clean clone, and six chain runs that the project's benches do not make were run beside it.

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The drawn ring draws about 36 uA at tt for the whole window although the IF path is held in reset until tick 52, so decode55 read 43.2 uW (37.7 chain, 5.5 logic) against the 40 uW stretch.
     - serious
     - The ring has its own enable, en_lo, high from tick 48 to 65, held high in test mode and low in reset, through a kit buffer in wurx_top. The ring and the mixer's stack, which conducts only while the LO runs, are on for 17 ticks of the window instead of 25.
     - decode55.power_uw with its two shares (power, power_stretch and gates_match_rtl), decode50's chain power at every corner in the datasheet, and the sequencer bench's en_lo cases.
   * - G2
     - CI took 1,922 s of wall time on eight cores, over the 30 minutes aimed at, and the README's CPU figure was from an older run.
     - serious
     - `make test` runs the build's steps, the unit tests and every configuration side by side, with each drawn block's configuration starting once its layout is extracted. decode55's gate-level run starts beside its trim search and chain. doc/make_datasheet.py writes the README's CPU table from the run's own logs.
     - CI's printed CPU and wall time on a clean clone, and the README's CPU table, which doc/make_datasheet.py writes from the run's logs.
   * - G3
     - The trim DAC's carries fell short of their binary weight, because the legs' switches were not scaled with their legs, and one die of 40 reversed a code at ss_cold and ff_hot.
     - serious
     - Each leg's switch is 0.5 um wide for each unit of its leg. The finger merge of the chain's netlists now keeps each finger's width (one finger repeated by m, with the kit's mult), because a device of the summed width took another corner shift and moved the carries by about 20% at ss_cold and ff_hot. The carries are binary at every corner. One die of 40 still reverses the 15 to 16 step, by random unit mismatch, so trim_monotonic stays pending. Larger units remove the reversal on the schematic but slow vpr past the 300 ns of lo_settle (doc/failures.rst).
     - trim_monotonic and trim_step_mismatch at ss_cold and ff_hot over 40 samples, and the trim bench's step_ratio_min at every corner and temperature end.
   * - G4
     - The drawn ring's bias wiring slows its settling to about 230 ns at ss_cold, and no row judged the settling, only the first full-swing cycle.
     - serious
     - xm_noff is 4 um long, so the falling edge of en_b no longer holds vn down while xc_kn kicks it. The startup bench drives en through a kit buffer with the mixer enabled 800 ns ahead, as in the window, and prints lo_settle_ns, read against the period of the run's last 1 us.
     - lo_settle (startup.lo_settle_ns at most 300 ns) at every corner on the extracted ring.
   * - G5
     - The README and the datasheet gave figures of different runs, and the outside-CI results predated the drawn ring.
     - minor
     - The README's tables and the datasheet are written from one CI run of the final commit, and the outside-CI results are marked superseded with their commit.
     - Reading README.md and doc/datasheet.rst against the run that they name.
   * - G6
     - The documents gave the mismatch run's count but not the yield at the low end of the supply with its bound, nor the margin's mean and sigma.
     - minor
     - The datasheet gives the yield of CI's 40 samples at ss_cold and 1.3 V at each temperature end, with its one-sided 95% lower bound (Clopper-Pearson) and the mean and sigma of the margin, written by doc/make_datasheet.py. `make yield` runs 200 samples a temperature end with the same fixed seeds, and doc/outside_ci.rst gives its result with its commit.
     - mismatch_decode; the datasheet's yield table; `make yield`'s recorded result.
   * - G7
     - A 10 mV supply sine at 1 MHz moves every '0' at tt from about 1 mV to 4.4 to 5.2 mV, E6's path at a ripple frequency.
     - minor
     - Built with E6. A 10 mV peak ripple at 1 MHz, at four phases, moves sig - base of a '0' by at most 0.96 mV (ss_cold, CI run of f55a2ba).
     - The supply bench prints ripple_shift_mv, and supply_decisions counts the ripple cases.

Review of the plan for the finished ring, the macro and the modes
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - CI could not take the macro's configuration, because its wall time was set by a chain in series: the build, decode55 as one process of its chain and then its gate-level run, and the faults.
     - serious
     - The chain in series is cut in two places. decode55's gate-level run starts with the bench, beside the trim search and the chain, and the drawn blocks' configurations start once their own layouts are extracted, beside the flow and the chain's configuration. The macro's configuration can run beside the chain's in the same way.
     - CI's printed CPU and wall time on a clean clone, and the README's CPU table.
   * - Q2
     - The macro's configuration could not pass the lock check without a locked limits file of its own, and the flow writes no GDS of the sequencer.
     - serious
     - Not built yet. The locked wurx_macro.limits.toml is copied into signoff/, and `signoff lock` passes; the macro and the flow's GDS step are not built.
     - `signoff lock` in CI. No macro configuration yet.
   * - Q3
     - An LO below the carrier leaves a 433.92 MHz interferer only about 3 dB below the wanted IF, because the IF amplifier's upper edge is not steep.
     - serious
     - Not built yet: no blocking mode.
     - No row yet.
   * - Q4
     - A wake correlator that accepts bit errors cannot be judged on noise alone, because with no input the slicer reads zeros.
     - serious
     - The datasheet gives the exact correlator's false-wake rate on random 100 kb/s bits, by computation: 1e5 / 2^16, about 1.5 a second, and a mean wait of 65,536 bits (0.66 s) from reset, since the word has no prefix that is also its suffix. The tolerant correlator is not built.
     - The datasheet's bit timing section. No row yet.
