Design failures
===============

Each entry gives what failed, its cause and the fix.

d_cosim sequencer counted extra clock edges
-------------------------------------------

In a first ngspice run with the sequencer in d_cosim, en_fe rose at tick 34 instead of tick 40, and every later event came early by a growing number of ticks. The adc_bridge had a dead band (in_low 0.5 V, in_high 0.9 V), so a clock edge passed through the unknown state, and Verilog counts both 0 to x and x to 1 as rising edges. The bridges now switch at one level, vdd/2, with no unknown state, and the window events land on their ticks.

d_cosim sequencer never left reset
----------------------------------

d_cosim starts every Verilog input at 0 without an event, so the edge-triggered asynchronous reset never fired and every output stayed unknown, read as 0. The cosimulation wrapper starts its copy of rst_n high and follows the pin from 1 ps on, which gives the reset its falling edge. The product RTL is unchanged.

Ring cannot reach the band at the slow corner
---------------------------------------------

The trim bench finds no code in the 1 to 40 MHz IF band at ss_cold. The LO spans 209.5 to 325.4 MHz at 0 C and 230.1 to 336.6 MHz at 70 C, so the smallest IF is 63 MHz. At tt the span is 283 to 471 MHz (14 codes in band) and at ff_hot 320 to 593 MHz (8 to 9 codes). The cause is the current-starved ring's delay at ss and 1.3 V with the present starving currents. The ring needs more speed at the top codes or a wider trim span. This is open, and trim_range stands in signoff/pending at ss_cold. decode50 still decodes 110 at -50 dBm there with code 31 (IF 74.6 MHz), outside the band. First recorded attempt: the first-cut ring as it stands (trim bench at six points).

Trim frequencies read zero at the low codes
-------------------------------------------

A trim sweep measured from 22 ns after a 1 ns enable printed 0 MHz for codes 0 to 7. The ring starts within 1 to 4 ns at every code, but the low codes ran out of edges before the ninth rising edge that the measurement asked for, and the starving bias had not settled, which read up to 5% high. The bench now measures from 130 ns, when the bias is within 0.5% at the slowest code and corner, and counts edges inside a fixed 12 ns window.

Gate-level power run reported as failed
---------------------------------------

The second run of decode55 was reported as failed although ngspice finished. Its log lists the operating point, in which the node names error_count0 to error_count7 start a line, and the check for error lines matched them. Error lines are now matched as "error:" at the start of a line, in the chain bench and in the libngspice runner.

Sampled capacitor kicked the detector in the noise bench
--------------------------------------------------------

The noise bench's pedestal at ss_cold read 8.4 mV instead of 1.1 mV. The sample-and-hold's sig capacitor started from the operating point, and when smp_sig connected it at tick 58 it pulled the detector output by about 20 mV. In the product the capacitor holds the level of the previous window. The bench now also samples once from tick 43 to 51 before the measured window, so the capacitor starts at the idle level.

libngspice results depend on the run folder
-------------------------------------------

A libngspice run started outside its run folder does not read signoff's .spiceinit (ngbehavior=hsa, ng_nomodcheck) and gave a mixer IF amplitude of 24.8 mV against 20.0 mV with it, on the same deck. Every libngspice run now starts in its run folder and writes that .spiceinit first.

Benches printed elapsed time, not CPU time
------------------------------------------

In ngspice 45, rusage totalcputime prints "Total elapsed time", which grows with the machine's load. Every deck now ends with a shell call of measure/cputime.py, which reads the CPU time of the ngspice process from /proc and prints cpu_s. A run that cannot read it fails.

Cosimulated sequencer counted an extra clock
--------------------------------------------

decode50 at ss_cold stopped with no data_strobe in frame 1: the strobe came one tick early, so the RTL in d_cosim had counted one extra ref_clk edge between 6.7 and 16.5 us. The input bridge reads x inside its 1 mV band, and Verilog counts both 0 to x and x to 1 as rising edges, so a time point that lands in the band on a slow edge adds a clock. The cosimulation wrapper now passes only a definite 1 on ref_clk and q, and rst_n is low only on a definite 0. The rerun at ss_cold keeps every frame on its ticks. The product RTL is unchanged.

Runs outside CI took other models
---------------------------------

The first full-bit and all-transistor runs read the kit's ngspice corner library (sky130.lib.spice, tt), while the sign-off runs read the kit's combined models. At the same trim code and BAW, the first '1' at -55 dBm gave 158 to 160 mV of sig - base against 279 mV in decode55. The make targets now write a header with the same combined model files as the sign-off runs, and the full-bit run then gives 316 mV, equal to decode55's. Figures from the first runs are not used.

Detector carried a level from one bit to the next
-------------------------------------------------

The carry bench (an idle frame, then 0110 at 20 MHz IF and the amplitude that -55 dBm gives) showed the second '1' at about half of the first and the '0' after them far negative. On the first-cut detector it gave these sig - base figures:

============  ==========  ==========  ==========  ===========
Corner        Idle bit    First '1'   Second '1'  '0' after
============  ==========  ==========  ==========  ===========
tt            0.0 mV      288 mV      142 mV      -125 mV
ss_cold       0.0 mV      374 mV      136 mV      -126 mV
ff_hot        -15.9 mV    114 mV      42 mV       -90 mV
============  ==========  ==========  ==========  ===========

Between windows the 15 pF floated. It kept the level of a '1', and at ff_hot it also rose by leakage during the 7.5 us off-time. The tail pulls out down at only 0.13 V/us, so the next baseline was taken on a falling slope. A second switch beside the reset device now empties out while en is low. Every window starts from ground, and the followers bring out to within about 2 mV of its quiescent level by the baseline sample at tick 52. The fix costs the 15 pF times the quiescent level once a bit. That is 0.85 uW at tt (0.41 V from 1.4 V), 0.32 uW at ss_cold and 1.54 uW at ff_hot. decode55 at tt draws 32.98 uW in all, against 32.1 uW before, and reads 110 with 318 and 320 mV for the two '1's.

After the fix, `signoff sim signoff/wurx.toml carry` gives:

============  ==========  ==========  ==========  ===========  ============
Corner        Idle bit    First '1'   Second '1'  '0' after    Second/first
============  ==========  ==========  ==========  ===========  ============
tt            1.80 mV     290.1 mV    292.4 mV    4.90 mV      1.008
ss_cold       2.01 mV     374.9 mV    378.8 mV    7.32 mV      1.010
ff_hot        1.67 mV     133.0 mV    134.0 mV    2.87 mV      1.007
============  ==========  ==========  ==========  ===========  ============

The rest of the carry-over is in the sample-and-hold. Its sig capacitor keeps the previous bit's level until smp_sig connects it to the detector at tick 58. After a '1' that shares about 18 mV (tt) to 30 mV (ss_cold) onto out, and the tail removes only part of it by tick 64. The '0' after the '1's therefore misses its 3 mV rows at tt and ss_cold. In the mismatch bench at ss_cold and 0 C the '0' reads 8 to 10 mV, and 3 of 4 samples decide it as a '1'. The old detector hid this because it drove every '0' after a '1' far below zero. We tried a second pair of sig switches, driven by smp_base, on a copy of the sample-and-hold, so that sig also tracks during the baseline. The carry bench then gives 2.1 to 2.3 mV for the idle bit and for the '0' after the '1's at every corner, with a second/first ratio of 1.000. The same copy passed 4 of 4 mismatch samples, with margins of 8.8 to 9.9 mV. The sample-and-hold change is still open.
