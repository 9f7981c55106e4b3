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

The whole chain exists as first-cut transistors (seven blocks in `spice/`, joined by `spice/wurx_top.spice` with kit buffers on the sequencer's outputs) and decodes the pattern 110 at -55 dBm at tt, with the sequencer's RTL (`rtl/wurx_seq.sv`) running in ngspice's d_cosim. It also decodes 110 at -50 dBm at every corner with the trim code that each corner's own search picks. At ss_cold the ring cannot reach the band, so the search picks the fastest code, whose IF of 74.6 MHz lies outside the 1 to 40 MHz band. The IF amplifier still passes enough of it at -50 dBm, but the trim range row is missed there. That row and the others not met yet are listed in `signoff/pending` with their figures. Test mode, wake, the chain model, the sequencer's flow, the drawn core and the planted faults are not built yet.

## Results

All figures are from the schematic view, from one whole CI run (`.ci/run` on a clean clone, which runs `signoff run signoff/wurx.toml`) over the corners tt (1.4 V, 27 C), ss_cold (1.3 V, 0 C) and ff_hot (1.5 V, 70 C). The verdict was SIGNOFF OPEN, with every miss on the pending list.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decode_typ (decode55.bits_correct) | 3 bits at -55 dBm | 3 (code 19, IF 19.9 MHz) | | | met |
| power (decode55.power_uw), stretch 40 | at most 80 uW | 32.1 (29.6 chain and bias, 2.4 logic) | | | met, stretch met |
| decode_corners (decode50.bits_correct) | 3 bits at -50 dBm | 3 (code 19, IF 19.9 MHz) | 3 (code 31, IF 74.6 MHz) | 3 (code 5, IF 17.3 MHz) | met |
| sensitivity (noise.sensitivity_dbm), stretch -62 | at most -55 dBm | -71.3 | -70.2 | -68.9 | met, estimate from .noise |
| trim_range (trim.codes_in_band), 0 and 70 C | at least 1 code | 14 and 13 | 0 and 0 | 9 and 8 | missed at ss_cold, pending |
| mismatch_decode (mismatch.bits_correct), 40 samples | 2 bits | | 40 of 40 at 0 C and at 70 C, margin at least 75.4 and 127.8 mV | | met |
| lo_startup (startup.lo_start_ns) | at most 100 ns | 2.6 | 4.7 | 1.8 | met |
| sequencer_bench, sequencer_reset | 0 | 0, 0 | | | met (RTL, Icarus) |
| model_ber, model_agreement, sequencer_setup, _hold, _route | | | | | not built, pending |

Project rows, from the design reviews:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| baw_tran_gain_low, _high (noise.baw_tran_error_db) | -0.2 to 0.2 dB | 0.034 | -0.036 | 0.051 |
| mixer_if_50 (noise.mixer_if_mv_50), judged at ss_cold | at least 17.4 mV, the mismatch source | 20.0 | 17.4 | 15.5 |
| step_min_55 (stepif.step_min_mv) | at least 40 mV | 200 | 235 | 97 |
| pedestal_55 (stepif.pedestal_max_mv) | at most 3 mV | 1.9 | 1.3 | 2.2 |
| step_decisions (stepif.wrong_decisions) | 0 | 0 | 0 | 0 |
| gates_match_rtl (decode55) | 1 | 1 | | |
| slicer_decision (slicer.decide_ns_max) | at most 100 ns | 1.6 to 6.5 over the corners, worst at ss_cold | | |
| slicer_vth_low, slicer_vth_high | 8 to 16 mV | 11.2 to 12.3 | 9.0 to 10.3 | 13.7 to 14.4 |

More figures from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| sig - base of 0, 0, 1, 1, 0, mV | 3.6, 0.1, 340.6, 146.8, -137.9 (at -50 dBm) | 8.7, 0.2, 117.9, 94.5, -41.7 | -2.0, -15.8, 170.5, 55.2, -125.3 | decode50 |
| sig - base of 0, 0, 1, 1, 0 at -55 dBm, mV | 3.6, 0.1, 316.4, 144.6, -133.2 | | | decode55 |
| LO span over the 32 codes at 0 and 70 C, MHz | 276 to 474 | 209 to 337 | 320 to 593 | trim |
| largest step between codes, MHz | 9.7 | 7.9 | 13.5 | trim |
| BAW and divider gain at 400 MHz (.ac), dB | 19.1 | 18.7 | 16.9 | noise |
| S11 at 400 MHz, dB | -8.1 | -12.3 | -2.3 | noise |
| mixer output noise, 10 to 30 MHz, nV/rtHz (budget 55) | 100.7 | 99.8 | 100.6 | noise |
| detector step at -50 dBm, mV | 341 | 249 | 190 | noise |

The mixer's output noise is about twice its budget, mostly from the two RF devices, and the sensitivity estimate still clears -55 dBm by 14 dB at the worst corner. The detector carries a level from one bit to the next, so the second '1' of 110 gives less than half of the first (316 and 145 mV at -55 dBm, tt) and the '0' after them reads about -130 mV. At ss_cold no trim code reaches the band and the search takes the fastest code, whose 74.6 MHz IF the IF amplifier still passes at -50 dBm. The match at ff_hot is -2.3 dB.

## CPU time

Each bench prints the CPU time of its simulations (cpu_s). The estimate is transistors times time steps times 10 us. The whole CI run took 119 CPU-minutes and 1703 s of wall time, on a machine with 8 cores that other work shared. On two cores it should take about an hour.

| Bench | Estimate | CPU, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode55 (trim search, chain, gate-level sequencer) | chain: 210 transistors x 630k steps = 22 min | 24.7 min in all (gate-level run about 7 min) | | |
| decode50 (trim search, chain) | as decode55's chain | 18.1 min | 16.0 min | 17.8 min |
| noise (five runs) | | 4.0 min | 4.1 min | 3.9 min |
| trim, each temperature | 56 transistors x 32 codes | 43 s, 38 s | 33 s, 30 s | 34 s, 33 s |
| mismatch, 80 samples | | | 18 s a sample, 24.3 min | |
| stepif | | 31 s | 31 s | 31 s |
| slicer | | 17 s | 16 s | 17 s |
| startup | | 11 s | 10 s | 11 s |

## Runs outside CI

`make chain-transistors` runs one chain at tt with the gate-level sequencer at transistor level in place of d_cosim, for comparison with decode55's summed power. `make full-bit` runs the chain with the carrier on for the whole bit at eight carrier phases, and with the transmitter leading and lagging by 2.5 us. Their results are in `doc/outside_ci.rst`. The full-bit carrier gives the same step as decode55's keyed carrier (316.4 mV), with 0.016 dB of spread over phase, lead and lag. The all-transistor chain decodes the same bits and draws 32.5 uW, 1.5% above decode55's 32.1 uW.

## Commands

```
make        # installs the Python packages, builds the sequencer and its gate netlist, runs signoff and prints the table
make test   # unit tests of the measurement code, then the same sign-off
```

The project needs the `signoff` command, which is installed on the development and CI machines. It judges every row of the specification, and only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its verdict is SIGNOFF OPEN.

Tools: ngspice 45 with libngspice and its d_cosim Icarus bridge, Icarus Verilog, Yosys with read_slang, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy. CI runs `.ci/run`, which installs what it uses and calls `make test`.
