# ilmen-wurx

ilmen-wurx is a duty-cycled 400 MHz on-off-keying wake-up receiver for a wearable patch chip, built as a hard macro on SKY130 1.8 V devices from one 1.3 to 1.5 V rail. It uses uncertain-IF detection: a free-running ring LO, trimmed by a 5-bit code, mixes the RF to an IF anywhere between 1 and 40 MHz, a three-stage IF amplifier raises it, and a square-law envelope detector, a sample-and-hold and a StrongARM slicer decide each 10 us bit. Every analog block draws bias only inside a 2.5 us window of each bit.

```
 50 ohm port -- BAW (off-core) -- rf_in --> mixer --> IF amplifier --> envelope --> sample --> slicer --> sequencer --> data
                                             ^        (3 stages)       detector     and hold   (StrongARM)  (RTL)        data_strobe
                                  lo --------+                                                                          wake
                                  ^                                                                                     error_count
            trim[4:0] --> ring oscillator          ibias --> bias --> every block
                                                   ref_clk, rst_n, test --> sequencer --> en_fe, en_ed, rst_if1..3, smp_base, smp_sig, clk_slice
```

## Status

The seven analog blocks exist as first-cut transistor netlists in `spice/`, and the sequencer's window function in `rtl/wurx_seq.sv`. The whole chain has not yet been simulated end to end, so the main rows (decoding, power, sensitivity) are not measured yet. Every row that is not met is listed in `signoff/pending` with its reason.

## Results

All figures below come from `signoff run signoff/wurx.toml` on the schematic (no layout exists yet), over the corners tt (1.4 V, 27 C), ss_cold (1.3 V, 0 C) and ff_hot (1.5 V, 70 C).

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| lo_startup | at most 100 ns | 4.75 ns | ss_cold | schematic | met |
| sequencer_bench | 0 failures | 0 | once | RTL, Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | once | RTL, Icarus | met |
| slicer_decision (project) | at most 100 ns | 6.5 ns | ss_cold | schematic | met |
| slicer_vth_low, slicer_vth_high (project) | 8 to 16 mV | 9.0 to 14.4 mV | ss_cold, ff_hot | schematic | met |
| decode_typ, decode_corners, power, sensitivity, trim_range, mismatch_decode, model rows, flow rows | | | | | pending |

Figures from benches run by hand, outside `signoff run`, at tt only:

| Figure | Value | Run |
|---|---|---|
| trim codes in band | 13 of 32, LO 285 to 473 MHz, largest step 9.8 MHz | `benches/trim.sp` at tt, 520 s of CPU |
| slicer Vth over common mode | 11.2 to 12.3 mV, decision 2.3 ns | `benches/slicer.sp` at tt |
| smallest sampled step, IF-fed at 6 mV differential | 110 mV over IF 1, 20, 40 MHz and four phases | `benches/stepif.sp` at tt, 397 s of CPU |

## Commands

```
make        # installs the Python packages, builds the sequencer and its gate netlist, runs signoff and prints the table
make test   # unit tests of the measurement code, then the same sign-off
```

The project needs the `signoff` command, which is installed on the development and CI machines. It judges every row of the specification; only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` its verdict is SIGNOFF OPEN.

Tools: ngspice 45 with libngspice and its d_cosim Icarus bridge, Icarus Verilog, Yosys with read_slang, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and scipy. CI runs `.ci/run`, which installs what it uses and calls `make test`.
