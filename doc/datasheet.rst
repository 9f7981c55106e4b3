ilmen-wurx datasheet
====================

ilmen-wurx is a duty-cycled 400 MHz on-off-keying wake-up receiver, delivered as a hard macro on
SKY130 1.8 V devices from one 1.3 to 1.5 V rail. It receives 100 kb/s through an off-core bulk
acoustic resonator and decodes -55 dBm at 38.8 uW average at tt.

The receiver uses uncertain-IF detection. A free-running current-starved ring, set by a 5-bit trim
code, mixes the carrier down to an IF anywhere between 1 and 40 MHz. A three-stage capacitively
coupled IF amplifier raises it, a subthreshold envelope detector turns it into a level on 15 pF,
and a sample-and-hold and a StrongARM slicer compare that level at the end of each bit's window
with the baseline sampled at its start. Every analog block draws bias only during a 2.5 us window
of each 10 us bit. A sequencer, clocked by the 10 MHz reference, makes the window, retimes the
data and holds the wake correlator and the production test checker.

Ports
-----

=================  =========  ===========================================================
Port               Direction  Function
=================  =========  ===========================================================
vdd, vss           supply     1.3 to 1.5 V
rf_in              analog in  from the off-core resonator, DC-blocked on chip
ibias              analog in  1 uA sourced into the pin, always on
ref_clk            in         10 MHz reference, CMOS levels
rst_n              in         asynchronous reset, active low; every block is off while low
trim[4:0]          in         ring code, static
test               in         production test mode
data               out        retimed data bit
data_strobe        out        high for one ref_clk period when data updates, once a bit
wake               out        set when the last 16 bits equal the wake word, cleared by rst_n
error_count[7:0]   out        PRBS7 errors in test mode, saturating at 255; zero otherwise
=================  =========  ===========================================================

Operating conditions
--------------------

==================================  =====================================
Supply                              1.3 to 1.5 V
Temperature                         0 to 70 C
Carrier                             400 MHz, on-off keyed at 100 kb/s
Reference clock                     10 MHz
Bias current                        1 uA
Resonator                           series resonance near 400 MHz, Cm 47 fF, Q 1,000, C0 0.89 pF
Corners judged                      tt (1.4 V, 27 C), ss with high R and C (1.3 V, 0 C),
                                    ff with low R and C (1.5 V, 70 C)
==================================  =====================================

Bit timing
----------

The sequencer counts 100 ticks of 100 ns a bit.

=======  =============================================================
Tick     Event
=======  =============================================================
40       en_fe and en_ed rise, the IF stages are held in reset
42       smp_base tracks (and smp_sig with it)
48       en_lo rises and the ring starts
52       smp_base falls, baseline held; IF stage 1 leaves reset
53, 54   IF stages 2 and 3 leave reset
58       smp_sig tracks
64       smp_sig falls, signal held
65       en_fe, en_lo and en_ed fall
66       clk_slice, one tick
67       data and data_strobe update
=======  =============================================================

The ring has its own enable, because it draws more than any other block and its LO is needed only
once the IF path leaves reset. Starting it at tick 48 moves the mixer's DC level while the IF stages
are still held, and the mixer's stack conducts only while the LO runs.

Outside test mode the sequencer looks for the wake word 1111 1001 1001 0100. A transmitter is not
aligned to the frame, and when its bit edges fall near tick 60 a window sees two bits. After 32 bits
without a match the frame therefore moves by 50 ticks, and it keeps moving every 32 bits until wake
is set.

The correlator wants the exact word, so random traffic wakes it too. On random 100 kb/s bits a
16-bit window equals the word with a chance of 2^-16, so false matches come at 1e5 / 65,536, about
1.5 a second. The word has no prefix that is also its suffix, so the mean wait for the first false
wake from reset is exactly 65,536 bits, 0.66 s. These figures are computed, not simulated. A wake
line on random traffic is therefore only a hint, and the host must check the packet that follows.

Test mode
---------

With test high, en_fe, en_lo and en_ed stay on and the reset and sampling sequence goes on every bit. The
tester sends PRBS7 (x^7 + x^6 + 1). The checker reloads its generator from the last seven received
bits after each mismatch until 16 bits in a row match, and never locks on an all-zero generator.
Once locked it counts every mismatch in error_count, saturating at 255. If it has not locked after
127 bits it counts every bit, so a slicer stuck at either level saturates the count.

The trim code is chosen in test mode, since no output shows the LO. The tester sends PRBS7 to every
code, lowering the level in 3 dB steps from -50 dBm and dropping codes that show errors, until no code
is error-free. The codes left at the last level usually form a run with the IF null near its middle,
and the code a quarter of the run from its upper end is programmed. Codes close to their error
threshold pass or fail by chance, so the last level can also leave a single code, or codes apart, and
the code programmed can then lie close to the null. At tt the sequencer bench of the CI run of
f55a2ba, which runs the search once with one noise seed, found codes 3 to 9 error-free down to
-68 dBm and picked code 8, an IF of 12.85 MHz. A code holds the IF in band only near the supply at
which it was found, so the search is run at the rail's working voltage.

Power
-----

Average power is the supply's current times vdd plus the bias pin's 1 uA, over the first bit of the
chain run, a '1' received from reset. The chain and its kit buffers are one share, read on the
transistor chain with the sequencer in d_cosim. The sequencer's logic is the other, read at tt on
its routed gate-level netlist at transistor level over the same bit. At the other corners only the
chain's share is run.

.. include:: datasheet_power.rst

Supply rejection
----------------

The IF amplifier's output level is vdd less a diode load's Vsg, so it moves with the rail. The
detector's hold capacitor and both sample capacitors are returned to vdd, and the detector's
followers sit in an isolated p-well tied to their source, so the detector follows its input one to
one. A supply step between the baseline and the signal sample then shifts every stored level
together and leaves sig - base alone. The supply bench steps the rail by 20 mV of either sign at
tick 55 and ripples it by 10 mV peak at 1 MHz at four phases, with no IF, and rows supply_step and
supply_decisions judge it at every corner on the extracted detector and S/H (figure table below).
A 20 mV step moves sig - base of a '0' by at most 0.2 mV at tt and ff_hot and by 2.7 mV at ss_cold,
where the detector sits at 0.10 V and its tail is close to leaving saturation (CI run of f55a2ba).

Yield at the low end of the supply
----------------------------------

The mismatch bench feeds the IF amplifier the IF that -50 dBm gives at ss_cold and decodes the bits
10 with the sequencer RTL, at ss, 1.3 V and each temperature end. A sample passes when both bits
decode. Its margin is sig - base against the slicer's 12 mV design threshold, for the weaker of the
two decisions. The lower bound is one-sided at 95% (Clopper-Pearson), so 40 passing samples of 40
bound the yield at 92.8%. The margin leaves out the slicer's own threshold spread (sigma about
1.1 mV), which every decision includes. `make yield` runs 200 samples at each end (see the runs
outside CI).

.. include:: datasheet_yield.rst

Figures
-------

Every row of the specification and every project row, with its value at each corner and the view
that the value comes from: schematic, extracted (the drawn blocks that the bench holds from their
layout, named in each row, the rest from the schematic), model (the real-number model fitted at that
corner), or routed gates. Rows at temperature ends or test mode give each value with its condition.

.. include:: datasheet_figures.rst

The drawn blocks' own rows (envdet_step, held_difference, decide_at_overdrive, lo_code16,
lo_swing_code16 and ifamp_gain_20mhz), with their DRC and LVS, are in the README's drawn-core
table, from the same CI run of 300ab2f.

The specification's sensitivity is an estimate from .noise of the resonator, mixer and IF amplifier
with the LO device held on, scaled by the conversion gain from a transient, with square-law detection
computed analytically. ngspice has no periodic noise analysis and its devices are silent in transient.
It leaves out the slicer's threshold. The sensitivity that counts noise, threshold and offset together
is the level where the model's bit-error curve crosses 1e-3: -68.36, -67.35 and -64.83 dBm at tt, ss_cold
and ff_hot, and -68.19, -66.73 and -64.59 dBm with the slicer offset at three sigma of its mismatch
(model bench, CI run of f55a2ba).

.. figure:: datasheet_ber.png

   Bit-error rate of the chain model against input power at each corner, 10,000 bits a level
   (model bench). Crosses mark each 1e-3 level.

.. figure:: datasheet_lo.png

   LO frequency against trim code at each corner and temperature end (trim bench). The shaded bands
   put the IF between 1 and 40 MHz.

.. figure:: datasheet_step.png

   Detector step against input power, transistors and model, at each corner (model bench).

Area
----

The drawn blocks are the detector, the sample-and-hold, the slicer, the ring and the IF amplifier. Their areas are the bounding boxes of ``make layout``'s GDS files, and the sequencer's is the flow's core.

=================================  =================  ==========================================
Part                               Area (um2)         Source
=================================  =================  ==========================================
wurx_envdet                        11,055             drawn, 96.6 um by 114.4 um
wurx_sh                            2,109              drawn, 49.1 um by 43.0 um
wurx_slicer                        2,426              drawn, 65.1 um by 37.3 um
wurx_ring                          5,038              drawn, 60.3 um by 83.5 um
wurx_ifamp                         20,272             drawn, 86.4 um by 234.7 um
mixer and bias                     4,524              estimate from the schematics
wurx_seq                           7,292              routed core of the flow
total                              52,716             about 0.053 mm2 before top-level wiring
=================================  =================  ==========================================

The estimate takes the MIM area of the schematics at 1.2 times, their poly resistors at 1.5 times
and their transistors at 4 times the device area, for spacing and wiring. The drawn IF amplifier
takes 20,272 um2, where that rule gives about 5,500 um2 for its schematic, mostly because its six gate
resistors stand in columns beside the coupling capacitors.

.. figure:: wurx_envdet.png

   Drawn envelope detector: 16 unit MIM cells of the 15 pF load and the common-centroid followers.

.. figure:: wurx_ifamp.png

   Drawn IF amplifier: the signal runs north to south, each stage above the next stage's coupling
   capacitors, with the gate resistors in columns on either side.
