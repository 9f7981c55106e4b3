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

The trim bench found no code in the 1 to 40 MHz IF band at ss_cold. The LO spanned 209.5 to 325.4 MHz at 0 C and 230.1 to 336.6 MHz at 70 C, so the smallest IF was 63 MHz. At tt the span was 283 to 471 MHz and at ff_hot 320 to 593 MHz. The starving devices sit in triode at every code (q1 averages 10 mV at ss_cold and code 31), so the inverter devices set the ring's speed and the starving current only trims it. The same code ran 1.5 to 1.8 times faster at ff_hot than at ss_cold, and more DAC current would hardly have moved ss_cold, whose top codes were already flat. First recorded attempt: the first-cut ring (trim bench at six points).

The stage pull-downs are now nfet_01v8_lvt. A lower threshold gains more speed at ss and 1.3 V than at ff and 1.5 V, and lifts the top of ss_cold to 377 MHz at 0 C. The DAC unit falls from 100 to 80 nA (25 units in the reference diode) and the fixed part rises to 16 units, so code 0 lies near 380 MHz at ff_hot and the largest step there is 12.5 MHz. Stages starved in earnest, with starving devices at two to three times the diodes, were tried first. They stalled at the ring's DC midpoint at low codes at tt and ff_hot, or drifted 11% from 0 to 70 C at ff_hot.

The trim bench after the fix (runs in /tmp/ring):

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - LO span (MHz)
     - Codes in band
     - Largest step (MHz)
     - Run
   * - tt
     - 0 C
     - 347.5 to 523.1
     - 11
     - 8.2
     - trim_tt0_a
   * - tt
     - 70 C
     - 360.0 to 528.2
     - 11
     - 8.3
     - f_trim_tt_70
   * - ss_cold
     - 0 C
     - 272.1 to 377.3
     - 9
     - 6.5
     - f_trim_ss_cold_0
   * - ss_cold
     - 70 C
     - 288.6 to 385.8
     - 14
     - 5.9
     - f_trim_ss_cold_70
   * - ff_hot
     - 0 C
     - 381.8 to 628.4
     - 6
     - 11.2
     - f_trim_ff_hot_0
   * - ff_hot
     - 70 C
     - 376.0 to 634.4
     - 6
     - 12.5
     - f_trim_ff_hot_70

The drift bench keeps the code chosen at 27 C within the band at both ends: IF 13.1 to 25.1 MHz at tt (code 9), 15.6 to 24.0 MHz at ss_cold (code 30) and 19.4 to 20.5 MHz at ff_hot (code 4), in f_drift_tt1, f_drift_ss_cold and f_drift_ff_hot. Start-up takes 2.4, 4.3 and 1.6 ns at tt, ss_cold and ff_hot, and the ring draws 20.0 uA at tt and code 9 with its buffer and LO load (f_startup_CORNER).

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

Drawn slicer failed latch-up spacing
------------------------------------

The first slicer layout had well taps only at both ends of the PMOS row, and Magic reported 19 cases of LU.3 (P-diffusion more than 15 um from an N-tap) in the middle of the input pair. An N-tap strip in local interconnect now runs above the gates of the whole row and meets both tap columns, so the wiring in metal 1 crosses it freely.

Slicer ports lost their nets
----------------------------

After the port labels were moved to the far end of their tracks, LVS found an untied substrate and ports sig, base and q without their devices. Each label box reached 0.07 um past the end of its metal 2, and Magic did not attach it to the track. The labels are now centred on a via pad.

Hold capacitor via too close to its bottom plate
------------------------------------------------

The first sample-and-hold layout failed capm.11 (Magic) and capm.2b_a (KLayout): the metal 3 pad under the via that brings the top plate down stood 0.6 um from the capacitor's bottom plate, against 1.34 um. The via stack now stands 1.8 um above the bottom plate, and the channel above it moved up by 1 um.

Slicer threshold moved by the wiring
------------------------------------

The first extracted slicer read 24 mV at tt and 0.55 V common mode, against 11.9 mV on the schematic. Every spine stood on the right, so outa, whose devices sit on the left, carried 36 fF against 25 fF on outb. With mirrored spines for outa and outb, p1 and p2, and q and qb, the threshold still read 18.6 mV, because clkb coupled 3.3 fF into outb and 0.7 fF into outa, which moves the threshold by about 7 mV a femtofarad. clkb now runs up the centre line (1.0 and 1.2 fF). The common-centroid pair has a diffusion for every finger, so p1 carried eleven drains and p2 nine. The drains of both end dummies now sit on p2, as the schematic's equal drain areas intend. That left 9.0 to 9.9 mV at tt but 7.9 mV at ss_cold and 0.75 V, under the 8 mV bound. A vss strip in metal 3 beside the p2 spine now adds about 1 fF to p2, and the extracted threshold is 10.8 to 11.3 mV at tt, 8.7 to 9.5 mV at ss_cold and 11.0 to 13.1 mV at ff_hot.

A first trim put the source of one end dummy on p2 as well. Magic then gave that device the junction area of the whole p2 net (as=7.25 um2) on top of the other drains, and the threshold read 31 mV at tt. A device with both source and drain on one net is avoided for that reason.

Schematic slicer with the drawn drain areas
-------------------------------------------

With the drain areas of the drawn pair (6.38 um2 on p1 and on p2, against 3.48 um2 for a shared diffusion) and no wiring, the schematic reads 11.8 to 13.9 mV at ss_cold, 14.5 to 16.2 mV at tt and 16.8 to 18.1 mV at ff_hot, over the 16 mV bound at tt and ff_hot. The drawn outputs carry about 23 fF each, which the schematic lacks, and the extracted slicer reads 10.8 to 11.3 mV. The chain benches simulate the extraction, so the schematic's figure is kept only as a record.

Slicer offset too large for the mismatch row
--------------------------------------------

A Monte Carlo of the drawn slicer's threshold (decision bench, 24 samples, extraction) gave a sigma of 6.15 mV at ss_cold, with thresholds from -3.9 to 22.8 mV, and 6.69 mV at tt. The plan allows 2.5 mV for the sample-and-hold and the slicer together, and the mismatch row failed in 1 of 4 samples, which read the '0' after a '1' (2 to 3 mV of sig - base) as a '1'.

We stepped the gate of one device at a time by 20 mV on the extraction at ss_cold and read the threshold's shift. The input pair refers its mismatch to the input one to one, and its 20 fingers of 1 um2 (lvt PMOS, 10.9 mV um) gave 4.5 mV. A latch PMOS step reached the input at about a tenth, so that pair (1 um by 0.35 um) gave 2.9 mV. The latch NMOS and the reset devices reached it at under 0.01, because they conduct only after the PMOS have decided, and they stay minimum.

The pair fingers are now 14 um by 1 um and the latch PMOS 12 um by 0.5 um. Pair fingers 2 um long, and latch PMOS 1.5 um long, raised the lvt threshold so far that the schematic did not decide at 0.75 V input and ss_cold. With the new pair the extracted slicer still did not decide there, so the tail was widened from 2 um to 4 um, and it now decides in 62 ns. The metal 3 trim on p2 is removed. The extracted threshold stays within 10.7 to 13.8 mV over 0.35 to 0.75 V input at every corner, and reads 11.4 mV at 0.15 V and ss_cold.

=========  ============  ===========
Corner     Sigma before  Sigma after
=========  ============  ===========
tt         6.69 mV       1.10 mV
ss_cold    6.15 mV       1.12 mV
=========  ============  ===========

The mismatch row now passes 4 of 4 samples at ss_cold and 0 C, with margins of 8.4 to 9.8 mV, and 8 of 8 at 70 C, with margins of 6.1 to 8.0 mV. The slicer grew from 1359.6 to 2425.5 um2.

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

The rest of the carry-over is in the sample-and-hold. Its sig capacitor keeps the previous bit's level until smp_sig connects it to the detector at tick 58. After a '1' that shares about 18 mV (tt) to 30 mV (ss_cold) onto out, and the tail removes only part of it by tick 64. The '0' after the '1's therefore misses its 3 mV rows at tt and ss_cold. In the mismatch bench at ss_cold and 0 C the '0' reads 8 to 10 mV, and 3 of 4 samples decide it as a '1'. The old detector hid this because it drove every '0' after a '1' far below zero. We tried a second pair of sig switches, driven by smp_base, on a copy of the sample-and-hold, so that sig also tracks during the baseline. The carry bench then gives 2.1 to 2.3 mV for the idle bit and for the '0' after the '1's at every corner, with a second/first ratio of 1.000. The same copy passed 4 of 4 mismatch samples, with margins of 8.8 to 9.9 mV.

The sequencer now does the same without new devices: smp_sig is also asserted with smp_base, ticks 42 to 52, so the sig capacitor holds this window's baseline when it reconnects at tick 58. Both capacitors are released on the same edge at tick 52, with the same level. With the drawn sample-and-hold, slicer and detector, ``signoff sim signoff/wurx.toml carry`` at commit cc5b3ac gives:

============  ==========  ==========  ==========  ===========  ============
Corner        Idle bit    First '1'   Second '1'  '0' after    Second/first
============  ==========  ==========  ==========  ===========  ============
tt            2.05 mV     287.1 mV    287.0 mV    2.03 mV      1.000
ss_cold       2.37 mV     370.6 mV    370.3 mV    2.25 mV      0.999
ff_hot        1.77 mV     131.7 mV    131.7 mV    1.76 mV      1.000
============  ==========  ==========  ==========  ===========  ============

Drawn hold capacitor extracted 0.7 pF high
------------------------------------------

The first detector layout extracted 709 fF of wiring between out and vss on top of the sixteen 21.4 um MIM units (14.88 pF), so the chain benches saw the hold capacitor 4.8% high. Magic counts metal 4 over metal 3 as wiring (84 aF/um2) also where the capacitor's top plate lies between them and shields the two, and the generator covered each top plate with metal 4 over its whole width, which gave 594 fF of the total. Each unit's top plate is now contacted over a fifth of its width (ccov 20), and out carries 198 fF of wiring, of which some 120 fF is still metal 4 over a shielded plate.

Pedestal over its row at ff with high R and C
---------------------------------------------

The crossing runs (``make crossings`` at commit 9fd6eef) read a no-input pedestal of 4.31 mV at ff devices with high resistance and capacitance, 1.5 V and 70 C, against the 3 mV of pedestal_55. The carry bench's idle bit and '0' after the '1's read 4.28 mV there, so it is the same pedestal. The three corners hold, at most 2.58 mV at ss_cold. A probe run of the no-input case (a copy of stepif with det printed, not kept) shows the cause. The detector output still rises between the baseline sample at tick 52 and the signal sample at tick 64, by 4.71 mV at ff with high R and C and by 2.46 mV at ff_hot, and the pedestal follows it (4.31 and 1.96 mV). Since the detector is emptied before every window, the followers bring out up from ground, and the last millivolts settle with a time constant of about C nVt / I, near 0.3 us with 15 pF and 2 uA. Higher capacitance and 70 C stretch it. The likely mends are to enable the detector with the front end at tick 40, which gives it 0.2 us more before the baseline, or to add a tail unit that is on only at the start of the window. Either changes the sequencer or the drawn detector and needs the chain rerun, so the case stays open in the pending list.

The mend is to enable the detector with the front end at tick 40, two ticks before its baseline sample starts. The carry bench with that timing (a scratch copy, `signoff sim` at every corner and crossing) read at most 2.57 mV at ff with high R and C and at most 1.50 mV elsewhere, where tick 42 gave 4.28 mV. The IF coupling is held in reset from tick 40 to 52, so the detector sees no signal before the baseline either way. The sequencer, the stepif, carry and noise benches now use tick 40.

IF reset passed the IF at strong inputs
---------------------------------------

The test-mode carry case keys whole bits 15 dB above the -55 dBm level, so the IF is present while the IF amplifier is in reset. At ss_cold its step fell to 42.6 mV, and a normal-mode copy of the carry bench with a 49 mV IF gave 45.6 mV against 366 mV at 8.71 mV. A probe of the detector input showed 277, 550 and 690 mV of IF at the amplifier output during the baseline for 15.5, 27.5 and 49 mV at its input. Each coupled gate was reset to vcm through a minimum PMOS of about 28 kOhm, against 8 kOhm for the 1 pF coupling at 20 MHz, and vcm itself is a filtered node, so the reset barely attenuated the differential IF and the baseline rose with the signal. A strong carrier would have made the part deaf. Each stage now also has an 8 um by 0.35 um PMOS between its two coupled gates while its reset is high. With it the 49 mV case gives 459 mV at ss_cold, and stepif's smallest step at -55 dBm is 180, 228 and 84 mV at tt, ss_cold and ff_hot with pedestals of 1.2, 1.5 and 0.9 mV.

Test mode: the sig capacitor kicked the baseline
------------------------------------------------

In test mode the detector is not emptied between bits. After two whole '1' bits at ss_cold the '0' read -3.63 mV, because the sig hold capacitor, still at the last '1' level, was connected at tick 42 and lifted the detector by about 28 mV, which the tail pulls down at only 0.13 V/us. In test mode smp_sig now tracks from tick 30, and the same case reads -0.38 mV.


Power run of the routed sequencer over the CPU budget
-----------------------------------------------------

With test mode, the checker, the wake correlator and the frame shift, the routed sequencer has 281 cells and about 3,000 transistors, where the first sequencer had 65 cells. decode55's gate-level power run then took about 50 CPU-minutes over its five frames instead of 6, and decode55 passed its 60-minute limit on a loaded machine. The steps are set by the clock edges, about 85 a tick, and each step costs about 70 ms. Three attempts were timed on the first 5 us of the run's own deck:

- A 20 ns step limit in place of 2 ns changed nothing that could be seen, because the edges set the step.
- reltol 1e-2 gave 24% less CPU but moved the logic power from 5.37 to 6.16 uW, and trtol 40 moved it to 8.62 uW. Both were rejected.
- KLU in place of the default solver took 313 s against 475 s on the same 4,291 points, with the same power to 1 nW. It is kept.

decode55 now has a 120-minute limit. The whole CI still passes the 200 CPU-minute aim, by the amount given in the README's CPU table.

IF reset short loaded the mixer
-------------------------------

The CI run of 8f00d54 read mixer_if_50 at 17.39 mV at ss_cold, against the 17.4 mV that the mismatch bench feeds, where the run before the reset shorts gave 17.44 mV. The 8 um PMOS across stage 1's coupled gates adds its junction capacitance to the mixer's load. Stage 1's short is now 4 um wide, and the noise bench at ss_cold reads 17.41 mV. Stages 2 and 3 keep 8 um, so the baseline still holds no IF at strong inputs (carry in test mode at ss_cold, -0.38 mV).

Ring too slow for its drawn wiring
----------------------------------

The ring's stage nodes carried about 5 fF of gates and junctions, but the wide starving devices' drains return charge to the node, so each behaved as about 3 fF. With 1.5 fF of wiring on n1 and n2 and 2 fF on n3, ss_cold at 0 C ran 171 to 259 MHz and no code put the IF in band. The attempts, each with `signoff sim signoff/wurx.toml trim` on the ring's schematic and the wiring added in the bench:

- Stages three times as wide alone compressed the top codes at ss_cold to 1.3 MHz a step, and with the wiring doubled the ring reached only 356 MHz. The long input PMOS limits the pull-up at ss, and the NMOS starving current limits ff.
- Input PMOS of 0.7 um or shorter, or a narrow starving PMOS, made ff's low codes non-monotonic or stopped them, and one short, narrow variant drifted 30% over temperature at ss.
- The kept design has inputs 1.26 um wide (lvt PMOS 0.75 um long), the starving NMOS at 3.4 times a 1 um diode and the starving PMOS at 16 times a 2 um diode. It holds the trim, drift and start-up rows with the wiring doubled (branch commit 838a1d4).

The ring's current in its window at tt went from 20 to 39 uA, mostly in the wider stages.

The first drawing put 2.6, 2.56 and 3.18 fF on n1, n2 and n3, from straps, a jumper and 5.9 um of metal 2 on each node, and left no code in band at ss_cold or ff_hot. The stage core is now painted with each stage's inputs on one poly gate, shared diffusions and the folded order 2, 3, 1, which gives 1.60, 1.45 and 1.78 fF (`signoff extract signoff/wurx_ring.toml wurx_ring` at d93ea87). The bias nets still carry 107 fF (vpr), 85 fF (vn) and 59 fF (vp) of wiring, which the kick capacitors were not sized for, so the drawn ring starts in 45 ns at ss_cold where its schematic takes 6 ns.

Trim DAC: reversals and an unsettled reference
----------------------------------------------

The trim DAC's 0.5 by 0.25 um unit fingers at 80 nA reversed 1 to 4 codes in 6 of 6 mismatch samples at ff_hot and 70 C, with steps up to 24 MHz. Fingers of 1 by 2 um put 1.3 pF on vpr, which had not settled at the trim bench's 130 ns and read ff_hot 7% high. Fingers of 0.5 by 2 um at 167 nA, with a 12-finger reference, load vpr with about 0.5 pF and give no reversal in 80 samples (trim_mismatch at ss_cold and ff_hot, 40 samples each).

A full 32-code transient sweep takes about 40 s a sample, 53 CPU-minutes for the 80 samples. The mismatch bench instead takes vn at every code from 32 operating points and the LO at five codes from short transients, and interpolates in vn, which agrees with the full sweep within 1.2% on every code at nominal. It takes about 3 s a sample.

Chain benches over the CPU budget
---------------------------------

CI took about 240 CPU-minutes, mostly in the chain benches and the gate-level power run. The steps were counted from the wrdata table of `signoff sim signoff/wurx.toml decode50 --corner tt` at commit 5ceeb31: 650k points, of which each '1' bit held about 220k (the 20 ps step from tick 30 to 68) and each idle bit about 67k, 12k of them after the window while the resonator rings from the mixer's enable edges. The cuts:

- Magic writes one device a drawn finger. The chain configuration now simulates each drawn block from Magic's extraction with the fingers of each transistor merged (layout/merge_fingers.py), every capacitor kept. The slicer bench gives the same figures to 0.01% in 20 s instead of 40 s. The core goes from 69 devices to 45 and the ring from 135 to 53.
- The pattern starts in the first window after reset. The mismatch bench's '1' then reads 443.5 mV at ss_cold against 447.6 mV after two idle bits, with the same margin (11.84 and 11.83 mV), in 9.7 s instead of 20.6 s.
- The carrier goes off, and the fine step ends, at the signal sample (tick 64.5), and the run stops once the last bit is read. decode50 at ff_hot then read 181.0 and 180.0 mV for the two '1's against 179.7 and 179.4 mV before, in 756 s instead of 24 minutes.
- The gate-level power run covers the first bit alone, over which the chain's share is averaged too, because it costs about 10 CPU-minutes a bit (its 3,000 transistors each carry their own model card, about 3 GB). decode55 at commit 32a7227 (the ring before its redesign) read 35.6 uW over that bit against 35.0 uW over five bits.

On the extracted ring, the CI run of a7a3100 (`.ci/run` on a clean clone) found one reversed code in mismatch sample 8 at both ss_cold and ff_hot, the other 39 samples monotonic at each, with the largest step at most 12.6 MHz. Sample 8 draws the same mismatch at both corners, so it is one die of 40. The row stays in the pending list until the DAC is resized. Larger units at the same current would move the units deeper into weak inversion, so the next attempt is longer units at a higher current, with vpr's settling checked again.

LO read before it settled
-------------------------

The first CI run with the drawn ring (`.ci/run` on a clean clone of a7a3100) failed decode_corners at ss_cold and could not fit the model there. The trim bench read the LO 130 ns after the enable edge, but the drawn ring's bias wiring slows its settling at ss, 1.3 V and 0 C. A scratch deck of the trim bench run to 1.5 us (`signoff sim` at ss_cold and 0 C, not kept) read code 16 at 391 MHz from 130 ns, 406.7 MHz from 230 ns and 406.2 MHz at 1.4 us, and code 31 at 427.9, 453.6 and 455.3 MHz. The search took code 16 for an IF of 21.6 MHz where the settled IF was about 6 MHz. There the '0' after the two '1's read 11.3 mV against a 10.8 mV threshold, with or without the carrier kept on to tick 66, while code 29 read 0.9 mV. The fit's mixer run saw one period of a 6.5 MHz IF and stopped. The trim, drift and own LO benches now read the LO at its settled bias, with en high from the operating point, which is also five times cheaper. decode50 at ss_cold then picked code 19 (IF 20.2 MHz) and read 444 and 447 mV for the '1's and 1.8 mV for the '0'. The kick capacitors are still sized for the schematic's bias nodes, so the drawn ring settles in about 230 ns at ss_cold, which the startup bench does not judge.

CI still over its CPU aim
-------------------------

The CI run of f50ee76 took 190 CPU-minutes against the 160 aimed at, from 240 before the cuts above. Two attempts besides those cuts are recorded there: the fine step ended at the signal sample (saving about 8% of a '1' bit) and the gate-level run over one bit (10 instead of 50 minutes). decode50 alone takes 54 CPU-minutes over its three corners, 18 a corner, of which about 85% is the two '1' bits at the 20 ps step that the resonator needs. The aim is not met, and the next cuts are a trim search over fewer codes and the model's staircase at fewer levels.

With the IF amplifier drawn, the CI run of b37777d (`.ci/run` on a clean clone) took 214 CPU-minutes and 2,572 s. The chain benches now hold 45 extracted transistors, 61 resistor stripes and 430 capacitors of the IF amplifier where its schematic had 47 transistors and 7 resistors. Two more attempts were made:

- The mismatch bench's step was held at 2 ns only while the IF is on and let grow to 20 ns elsewhere, as in the stepif bench. A sample took 14.8 s against 13.5 s, so the step limit was not what set its time, and the change was not kept.
- The chain benches key the carrier from tick 42 instead of 30, six ticks before en_lo. decode50 read the same '1' steps within 0.2% at every corner (433.2 against 433.5 mV at tt, 511.0 against 510.3 mV at ss_cold, 253.6 against 253.3 mV at ff_hot) and took 880 s a corner against 1,180 s.

The run of 536ab8b then took 184 CPU-minutes and 2,239 s, and the run of f55a2ba, with the same circuits and benches, 164 CPU-minutes and 2,038 s, still over both aims. The trim search is about 60 s of each decode50 corner, so fewer codes would save little. The chain's extracted capacitors and the IF amplifier's resistor stripes are the next place to look. The runs of 3d66850 and 300ab2f, with the same circuits and benches again, took 207.6 CPU-minutes and 2,535 s, and 221.1 CPU-minutes and 2,920 s, every bench 13 to 62% slower than at f55a2ba, and decode55 alone 30.5 CPU-minutes at 300ab2f, over the 30 a bench may take. No change was made for it: the spread is the machine's, and the aims need a margin of about a third below them.

Trim DAC carries short of their binary weight
---------------------------------------------

The legs' source switches were 1, 1, 2, 2 and 4 um wide for 1, 2, 4, 8 and 16 units, so the drop across a switch grew with its leg's current per um. The units run at little overdrive, where a few mV off the gate-source voltage cost several percent of the current. At tt and 0 C the 7 to 8, 15 to 16 and 23 to 24 steps read 5.8, 5.2 and 4.4 MHz against neighbours of 7.4, 6.6 and 5.6 MHz, and one die of 40 reversed a code at ss_cold and ff_hot. These attempts were made on the carries:

- Each switch is now 0.5 um wide for each unit of its leg. At tt and 0 C the same steps read 7.26, 6.42 and 5.63 MHz, each between its neighbours (`signoff sim signoff/wurx.toml trim --corner tt --at temp=0` at 7144225). On the merged extraction the carries still read about 20% heavy at ss_cold and 20% light at ff_hot (15 to 16 at ff_hot and 70 C: 6.40 MHz between 8.04 and 7.87).
- That was the finger merge, not the DAC. The kit scales each instance's corner shift of vth0 with 7/w and bins its model on w, and layout/merge_fingers.py gave each leg one device of the summed width, so the one-finger leg ran 5.3% weak at ss_cold and 3.4% strong at ff_hot against the others (a DC run of the legs at ss_cold read 146.4 to 154.5 nA a finger). The merge now writes each group as one finger repeated by m, with the kit's mult set to the same count, so every finger keeps its own corner and the mismatch draw has the sigma of the group's area. A deep-subthreshold test of 16 separate 0.5 by 2 um fingers, the old merged device and the new one read 71.5, 32.2 and 71.5 pA at ss and 0 C. With it the 7 to 8, 15 to 16 and 23 to 24 steps read 5.38 (5.45 and 5.13), 4.25 (4.30 and 4.06) and 3.35 (3.39 and 3.21) MHz at ss_cold and 0 C, and 8.31 (8.73 and 8.78), 7.70 (7.83 and 7.73) and 7.02 (7.12 and 7.00) MHz at ff_hot and 70 C (`signoff sim signoff/wurx.toml trim --corner ff_hot --at temp=70` at 1d15fe3).
- Random unit mismatch remains. Over 40 samples at ff_hot, sample 8 still reverses the 15 to 16 step, by 0.44 MHz where it was 1.64 MHz before the merge was mended, and the largest step is 12.5 MHz (`signoff sim signoff/wurx.toml trim_mismatch --corner ff_hot --samples 40` at 1d15fe3). With the earlier merge, 4 of 200 dies reversed at ff_hot. The carry compares 16 units against 15, so its sigma is about 0.8 of an LSB with 0.5 by 2 um units. trim_monotonic stays in the pending list.

Trim read from an unsettled start
---------------------------------

The trim bench started each code from the ring's balanced operating point and ran at the simulator's own step until 16 ns, then at 40 ps breakpoints. The ring started after a delay that varied from code to code, and the change of step moved the starving bias again. At ss_cold and 0 C codes 6 to 9 read 362.31, 365.25, 374.04 and 376.07 MHz (steps of 2.9, 8.8 and 2.0 MHz), where a read from 0.25 to 1.29 us of one code a run gave 360.05, 365.26, 371.26 and 376.14 MHz. The trim, drift and LO benches now start each code from the stage preset with a 25 ps step from the start, and read codes 6 to 9 within 0.05 MHz of the long read, at about the old CPU. A first run with the short step read one code as 0 MHz, because its first edge after the start of the count was interpolated 1 ps early and dropped. Only the preset value now reads as a failed count.

LO start-up held back by xm_noff
--------------------------------

With en through a kit buffer and the mixer enabled 800 ns ahead, as in the window, the first full-swing cycle came 101 ns after en at ss_cold, against the 100 ns of lo_startup. The older bench drove en from an ideal source and read 44.8 ns on the same netlist. en_b carries the bottom plates of xc_kr and xc_kp and falls over about 4 ns, and during that time the 0.15 um xm_noff held vn down, so xc_kn raised vn by 0.1 V of the 0.67 V it needs. A 20 um xc_kr started ss_cold in 46 ns, but it overshot vpr at tt and ff_hot, which then took over 200 ns to creep back. xm_noff is now 4 um long. The LO starts in 13.2, 46.6 and 8.4 ns and settles within 1% in 133, 174 and 89 ns at tt, ss_cold and ff_hot (startup bench at 274b682).

Model staircase refused with a second cw_lo
-------------------------------------------

The first model bench after en_lo was added stopped at the staircase run with "device already exists" on cw_lo. The staircase's control helper names each wire capacitor cw_NAME, so an en_lo control named lo gave a second cw_lo beside the LO's own wire. The control is now named enlo (venlo, renlo and cw_enlo, as in wurx_top), and the staircase runs.

Chain benches over their time-outs on a loaded machine
------------------------------------------------------

With two other simulation jobs on the same eight cores, decode55 at d7e3e17 was stopped at its 45-minute time-out with its chain still running, and decode50 with en_lo at its 30 minutes. With the time-outs doubled in a scratch copy, decode55 took 2,954 s of wall time (trim 36 s, chain 2,020 s and the gate-level run 892 s, in series) and decode50 2,039 s (`signoff sim signoff/wurx.toml decode55 --corner tt` and the same for decode50, at d7e3e17 and d398c47). The gate-level run now starts with the bench, with its q driven from the bits that are sent, so decode55's wall time is the trim search and the chain alone (2,350 s under heavier load, with the gate-level run's 1,207 s beside it). gates_match_rtl still compares the gate-level bits with what the RTL read in the chain. decode50's time-out is now 45 minutes, as decode55's.

Trim DAC: larger units and the settling of vpr
----------------------------------------------

The reversal left on the extracted ring is random unit mismatch in the 15 to 16 carry, so larger DAC units at the same W/L and current were tried on the schematic, with the extraction's wiring of each ring net added as a capacitor to vss (vpr 107 fF, vn 85 fF, vp 59 fF, s0 to s4 17 to 42 fF and the stage nodes). The nets that run through the DAC array were scaled with the array's width, 1.26 times today's at 2.8 um units and 1.66 times at 4 um, which overstates their growth a little. The variants are the commits d2ad6ee (today's unit), 8d75981 and 99196fc, which main records without taking their netlist. Each was run with `signoff sim signoff/wurx.toml trim_mismatch --schematic --corner ff_hot --samples 200` (and at ss_cold) and `signoff sim signoff/wurx.toml startup trim --schematic --corner tt,ss_cold,ff_hot`.

.. list-table::
   :header-rows: 1

   * - Unit (um)
     - xc_kr, xc_kn side (um)
     - Reversing dies of 200, ff_hot / ss_cold
     - Smallest step (MHz), ff_hot / ss_cold
     - lo_settle_ns, tt / ss_cold / ff_hot
   * - 0.5 x 2 (today)
     - 13, 8
     - 2 / not run
     - -0.17 / not run
     - 148 / 184 / 115
   * - 0.7 x 2.8
     - 23, 9
     - 0 / 0
     - 2.23 / 1.86
     - 244 / 340 / 263
   * - 1 x 4
     - 32, 10
     - 0 / 0
     - 3.87 / 2.27
     - 476 / 715 / 552

The ring's current, the trim rows and lo_startup hold for every size. The 1 x 4 um settling times come from the same deck run to 3.4 us in a scratch copy, because the bench takes its settled period 400 ns after en, where that LO is still more than 1% slow.

Neither size meets lo_settle. A unit at 167 nA and W/L = 1/4 has about the same transconductance at any area, so the reference diode's 2 uA recovers vpr about as strongly as today, while the DAC's gates grow from about 0.55 pF to 1.1 pF and 2.2 pF. The last tens of mV of vpr settled with a time constant of about 25, 80 and 190 ns. A kick capacitor cannot land close enough for that to be harmless, because vpr's settled level moves with the corner (0.17, 0.32 and 0.49 V at ss_cold, tt and ff_hot with 4 um units), so a kick that lands at tt falls short at ss_cold and overshoots at ff_hot. With 0.7 x 2.8 um units xc_kr of 16 to 29 um gave 340 ns or more at ss_cold, or more than 1.4 us at tt and ff_hot. The DAC array would also grow from 1,420 um2 to 1,850 or 2,560 um2. The larger unit only pays if vpr is driven harder for the first 100 to 200 ns after en, for example by a switched extra reference current, which has not been tried. trim_monotonic stays in the pending list with today's unit.

Sampled difference followed the supply
--------------------------------------

A 20 mV supply step at tick 55, between the baseline and the signal sample, moved sig - base of a '0' by 13.0 mV at tt on the IF-fed chain (supply bench, extracted detector and S/H of cebe6c7), and a '0' read as '1'. The IF amplifier's output level is vdd less a diode's Vsg, while the detector's hold capacitor and both sample capacitors were returned to vss, so the step reached the stored difference as the detector settled to its new level.

The first fix returned the three capacitors to vdd alone. The step then moved sig - base by -2.5 mV at tt (schematic), because the followers' body sat at vss: the detector followed its input at 1/n, so after the step it fell back from the rail's full step towards 1/n of it on the tail's slew. The followers and their end dummies now sit in an isolated p-well on out, so the detector follows one to one, and every stored level is referred to vdd. With the body tied, the followers' source transconductance drops by n and the detector settled so slowly from its reset that the no-input pedestal rose from 1.4 to 2.6 mV at tt (limit 3 mV). The tail went from 2 to 4 units, which brings the pedestal to 0.2 mV. The extracted chain now moves sig - base by 0.19, 0.51 and 0.28 mV at tt, ss_cold and ff_hot for a 20 mV step (`signoff sim signoff/wurx.toml supply --corner C` at a177be2). With the drawn IF amplifier, whose output level sits about 25 mV lower, the detector rests at 0.10 V at ss_cold, where its tail is close to leaving saturation, and the step moves sig - base there by 2.74 mV (CI run of f55a2ba), within the 3.3 mV row.

IF amplifier's first layout halved its band
-------------------------------------------

The first drawn IF amplifier, with its coupling capacitors in a row below the stages and metal 2 channels running to metal 3 spines in the gaps between stages, passed DRC and LVS but gave an upper edge of 22.6 MHz at tt and 23.4 MHz at ss_cold on its extraction (fit bench, at least 40 MHz), and 31.2 to 31.9 dB of gain at 20 MHz against 32. Each coupled node carried about 60 fF of wiring and coupling, where 8 fF had been estimated, and with the extracted wiring deleted the edge was 77 MHz. On the schematic 10 fF more on each output took the edge from 46.6 to 36.8 MHz at ss_cold, so the stages had no room for the drawn block.

The fix came in two parts. The tails went from 8 to 9 uA, which keeps the gain and gives 48 MHz at ss_cold with 5 fF more wiring a node than the new 13 fF estimate (schematic fit). Loads 2.5 um wide instead of 1.25 um were tried to raise the detector's level at ss_cold, and took the block's gain at 20 MHz to 27.4 dB, so they were not kept. The layout was redrawn with the signal running north to south and each stage's next coupling capacitors right under its rows, so each top plate rises straight to its output and each bottom plate runs on as the gate's spine. Its coupled nodes carry 3.6 to 7 fF beyond the estimate, and the extraction gives 45.3 to 48.2 MHz (layout and figures in the drawn blocks' notes).
