# ilmen-wurx

ilmen-wurx is a duty-cycled 400 MHz on-off-keying wake-up receiver for a wearable patch chip, built as a hard macro on SKY130 1.8 V devices from one 1.3 to 1.5 V rail. It uses uncertain-IF detection. A free-running ring LO, trimmed by a 5-bit code, mixes the RF to an IF anywhere between 1 and 40 MHz. A three-stage IF amplifier raises it, and a square-law envelope detector, a sample-and-hold and a StrongARM slicer decide each 10 us bit. Every analog block draws bias only inside a 2.5 us window of each bit.

```
 50 ohm port -- BAW (off-core) -- rf_in --> mixer --> IF amplifier --> envelope --> sample --> slicer --> sequencer --> data
                                             ^        (3 stages)       detector     and hold   (StrongARM)  (RTL)        data_strobe
                                  lo --------+                                                                          wake
                                  ^                                                                                     error_count
            trim[4:0] --> ring oscillator          ibias --> bias --> every block
                                                   ref_clk, rst_n, test --> sequencer --> en_fe, en_ed, rst_if1..3, smp_base, smp_sig, clk_slice
```

## Status

The whole chain decodes 110 at -55 dBm at tt and at -50 dBm at every corner with the trim code that each corner's own search picks. Every trim code range now holds the band at every corner and temperature end, the detector starts every window from the same level, and 80 of 80 mismatch samples decode at ss_cold. The baseband core (envelope detector, sample-and-hold, slicer) is drawn in Magic Tcl, clean in DRC and LVS, and the chain benches simulate its extraction. The ring, mixer, IF amplifier and bias are simulated from their schematics. The sequencer goes through the kit's stock OpenROAD flow, and decode55's power run simulates that flow's final netlist. Test mode, wake and the chain model are not built yet, and `signoff/pending` lists them with every other open item.

## Results

The figures below come from one whole CI run, `.ci/run` on a clean clone of commit 8eaa224 with an empty HOME, which runs `signoff run` on each configuration in `signoff/`. Its verdicts were SIGNOFF OPEN for the chain (`signoff/wurx.toml`, every miss on the pending list) and SIGNOFF PASS for each drawn block. The corners are tt (1.4 V, 27 C), ss_cold (1.3 V, 0 C) and ff_hot (1.5 V, 70 C). In the chain runs the three core blocks are their extraction (capacitance only) and the other blocks their schematics, except the slicer bench, which holds the slicer alone and is all extracted.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decode_typ (decode55.bits_correct) | 3 bits at -55 dBm | 3 (code 9, IF 18.4 MHz) | | | met |
| power (decode55.power_uw), stretch 40 | at most 80 uW | 31.9 (29.4 chain and bias, 2.5 logic) | | | met, stretch met |
| decode_corners (decode50.bits_correct) | 3 bits at -50 dBm | 3 (code 9, IF 18.4 MHz) | 3 (code 31, IF 22.7 MHz) | 3 (code 4, IF 19.4 MHz) | met |
| sensitivity (noise.sensitivity_dbm), stretch -62 | at most -55 dBm | -71.4 | -70.4 | -68.9 | met, stretch met, estimate from .noise |
| trim_range (trim.codes_in_band), 0 and 70 C | at least 1 code | 11 and 11 | 9 and 14 | 6 and 6 | met |
| mismatch_decode (mismatch.bits_correct), 40 samples | 2 bits | | 40 of 40 at 0 C and at 70 C, margin at least 6.0 and 7.3 mV | | met |
| lo_startup (startup.lo_start_ns) | at most 100 ns | 2.4 | 4.3 | 1.6 | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | met (RTL, Icarus) |
| model_ber, model_agreement | | | | | not built, pending |

The sequencer's flow came later than that run. It was run alone with `signoff sim signoff/wurx.toml flow --corner tt` and is not yet part of a whole CI run. The bench has no corners of its own, because the flow times the routed sequencer at the slow (ss, 1.28 V, -40 C) and fast (ff, 1.56 V, -40 C) libraries in one run, with a 5% derate and the extracted parasitics.

| Row | Limit | Figure | Status |
|---|---|---|---|
| sequencer_setup (flow.setup_slack_ns) | at least 0 ns | 4.036 (slow library, the rst_if1 output) | met |
| sequencer_hold (flow.hold_slack_ns) | at least 0 ns | 0.291 (fast library, the data output) | met |
| sequencer_route (flow.route_violations) | 0 | 0 | met |

The routed sequencer has 110 cells (tap and fill cells left out) with 1022 um2 of cell area in a core of 2233 um2. Its clock tree is built of clkbuf_2 and clkbuf_4 cells, because it toggles at every tick.

decode55's power run now simulates the flow's final netlist, which has the clock tree, port buffers and a hold buffer that the netlist from Yosys alone lacked. It has not been rerun whole. One frame from reset, run alone at tt with the power run's deck, gave the right bit and drew 4.58 uW of logic power in 124 s of CPU, where the Yosys netlist drew 2.48 uW in 70 s. The power run's five frames should therefore take about 10 CPU-minutes.

The mismatch margin is sig - base against the slicer's 12 mV design threshold, for the weaker of the two decisions. Over the 80 samples the '1' reads 94 to 380 mV and the '0' after it -0.7 to 6.0 mV, so the '0' sets the margin.

Project rows, from the design reviews:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| trim_codes, trim_step (trim), 0 and 70 C | at least 3 codes, steps at most 15 MHz | 11 and 11, 8.2 and 8.3 MHz | 9 and 14, 6.5 and 5.9 MHz | 6 and 6, 11.2 and 12.5 MHz |
| drift_if_low, _high (drift), code from 27 C at 0 and 70 C | IF 1 to 40 MHz | 13.1 to 25.1 MHz (code 9) | 15.6 to 24.0 MHz (code 30) | 19.4 to 20.5 MHz (code 4) |
| carry_idle_low, _high (carry.idle_mv) | -3 to 3 mV | 2.26 | 2.56 | 1.94 |
| carry_zero_after_low, _high (carry.zero_after_mv) | -3 to 3 mV | 2.25 | 2.40 | 1.93 |
| carry_second_one (carry.second_ratio) | at least 0.9 | 1.000 | 0.999 | 1.000 |
| baw_tran_gain_low, _high (noise.baw_tran_error_db) | -0.2 to 0.2 dB | 0.034 | -0.036 | 0.051 |
| mixer_if_50 (noise.mixer_if_mv_50), judged at ss_cold | at least 17.4 mV, the mismatch source | | 17.44 | |
| step_min_55 (stepif.step_min_mv) | at least 40 mV | 193 | 225 | 95 |
| pedestal_55 (stepif.pedestal_max_mv) | at most 3 mV | 2.29 | 2.58 | 1.96 |
| step_decisions (stepif.wrong_decisions) | 0 | 0 | 0 | 0 |
| gates_match_rtl (decode55) | 1 | 1 | | |
| slicer_decision (slicer.decide_ns_max), 0.15 to 0.75 V | at most 100 ns | 12.9 | 62.0 | 6.9 |
| slicer_vth_low, slicer_vth_high, 0.35 to 0.75 V | 8 to 16 mV | 11.8 to 12.4 | 10.7 to 11.0 | 13.3 to 13.8 |
| slicer_vth_floor_low, _high, 0.15 V, judged at ss_cold | 8 to 16 mV | | 11.4 | |

More figures from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| sig - base of 0, 0, 1, 1, 0 at -50 dBm, mV | 2.3, 2.4, 340.9, 340.9, 2.3 | 2.0, 2.6, 347.4, 336.1, 2.8 | 2.0, 2.0, 185.5, 185.4, 2.0 | decode50 |
| sig - base of 0, 0, 1, 1, 0 at -55 dBm, mV | 2.3, 2.4, 313.8, 313.5, 2.3 | | | decode55 |
| chain power at -50 dBm, uW (logic not included) | 29.4 | 25.1 | 35.7 | decode50 |
| S11 at 400 MHz, dB | -8.1 | -12.3 | -2.3 | noise |
| mixer output noise, 10 to 30 MHz, nV/rtHz (budget 55) | 100.7 | 99.8 | 100.6 | noise |

The mixer's output noise and the reason it stays at about twice its budget are in `doc/noise_budget.rst`. The design review findings and the rows that cover them are in `doc/design_review.rst`, and every design failure met so far is in `doc/failures.rst`.

## Drawn core

Each drawn block has a Magic Tcl script in `layout/` that places the kit's device generators and wires them by hand, and a configuration of kind analog that includes its locked limits file and adds one row on the block alone. `make layout` writes the GDS files into `build/layout/`. The floorplans are described in `doc/layout.rst`.

| Block | Area (um2) | Wiring (fF) | DRC, LVS | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| wurx_envdet | 10997 | 254 | clean, match | envdet_step, at least 10 mV | 11.97 | 12.65 | 11.17 |
| wurx_sh | 2080 | 124 | clean, match | held_difference, at most 1 mV | 0.365 | 0.296 | 0.435 |
| wurx_slicer | 2426 | 392 | clean, match | decide_at_overdrive, at most 100 ns | 8.86 | 19.51 | 5.83 |

Three faults are planted as patches in `tests/faults/`. A slicer input pair with its drains crossed, in the schematic and the layout alike, fails slicer_vth_high in the chain configuration. A missing via3 on the sample-and-hold's sig capacitor fails LVS. Both were caught in the same CI run. The third stops the sequencer's detailed router after its second iteration, which leaves 6 violations and fails sequencer_route. It was caught by `signoff run signoff/wurx.toml --only faults`, outside a whole CI run.

## Crossings

`make crossings` runs the shortest bench of each block at four crossings outside CI: ss at 1.5 V and 0 C, ff at 1.3 V and 70 C, ss devices with low R and C, and ff devices with high R and C. The table is in `doc/crossings.rst`. Every row holds there except the no-input pedestal at ff with high R and C, 4.3 mV against 3 mV, which also moves the carry bench's idle bit and '0' to 4.3 mV. It is listed in `signoff/pending`.

## CPU time

Each bench prints the CPU time of its simulations (cpu_s). The estimate is transistors times time steps times 10 us, with the steps counted from each bench's timing. The whole CI run took 1956 s of wall time on a machine with 8 cores, the last ten minutes shared with the crossing runs. The benches of the chain configuration printed 153 CPU-minutes in all, and the drawn blocks' checks and the planted faults add a few more. On two cores we expect about 80 minutes.

| Bench | Estimate | CPU, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode55 (trim search, chain, gate-level sequencer) | chain 215 transistors x 450k steps = 16 min, trim search 2 min, gate-level run 6 min | 31.3 min in all | | |
| decode50 (trim search, chain) | 18 min | 22.2 min | 20.0 min | 21.8 min |
| noise (five runs) | | 4.3 min | 4.4 min | 4.3 min |
| mismatch, 80 samples | 145 transistors x 20k steps = 29 s a sample | | 24 s a sample, 31.7 min | |
| trim, at 0 and 70 C | 71 transistors x 32 codes x 1.7k steps = 39 s | 37 s, 35 s | 31 s, 34 s | 38 s, 40 s |
| drift | as trim, plus two runs | 43 s | 36 s | 44 s |
| stepif | 145 transistors x 78k steps = 113 s | 75 s | 77 s | 70 s |
| carry | 145 transistors x 15k steps = 22 s | 13 s | 14 s | 12 s |
| slicer | 25 transistors x 210k steps = 53 s | 41 s | 44 s | 41 s |
| startup | 71 transistors x 30k steps = 21 s | 11 s | 11 s | 12 s |
| envdet, sh_hold, decide (drawn blocks) | under 10 s | under 10 s each | | |
| planted faults | slicer bench at three corners | 42 s of wall time | | |
| flow (stock OpenROAD flow and final checks, one thread) | about 1.5 min at 110 cells | 77 s, no corners | | |
| fit (block runs: ring, mixer conversion, IF amplifier with detector, slicer, .noise; fit) | trim 39 s and two drift codes, conversion 107 transistors x 18k steps = 19 s, IF amplifier and detector 55 x 32k = 18 s, slicer 25 x 77k = 19 s: 97 s | 88 s | 72 s | 86 s |
| model (the fit's block runs, 10,000 bits in Icarus, carrier staircase) | block runs 97 s, staircase 120 transistors x 290k steps = 350 s, Icarus 10 s: 7.6 min | 333 s | 297 s | 342 s |

## Runs outside CI

`make chain-transistors` runs one chain at tt with the gate-level sequencer at transistor level in place of d_cosim, for comparison with decode55's summed power. `make full-bit` runs the chain with the carrier on for the whole bit at eight carrier phases, and with the transmitter leading and lagging by 2.5 us. Their results are in `doc/outside_ci.rst`, from commit 778777b, before the ring, the detector reset and the sequencer's sig preset changed and before the core was drawn. They have not been rerun since. There, the full-bit carrier gives the same step as decode55's keyed carrier (316.4 mV), with 0.016 dB of spread over phase, lead and lag. The all-transistor chain decodes the same bits and draws 32.5 uW, 1.5% above decode55's 32.1 uW.

## Commands

```
make            # installs the Python packages, builds the sequencer, its gate netlist and the layouts, runs signoff and prints the tables
make test       # unit tests of the measurement code, then the same sign-off
make layout     # the drawn core's GDS files in build/layout
make flow       # the sequencer's stock OpenROAD flow in build/flow, with its slack and route violations
make crossings  # the crossing runs, outside CI, which rewrite doc/crossings.rst
```

The project needs the `signoff` command, which is installed on the development and CI machines. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its verdict is SIGNOFF OPEN.

Tools: ngspice 45 with libngspice and its d_cosim Icarus bridge, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic with the kit's sky130A technology, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy (KLayout's Python module for the layout pictures). CI runs `.ci/run`, which installs what it uses and calls `make test`.
