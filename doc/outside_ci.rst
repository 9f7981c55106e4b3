Runs outside CI
===============

Two chain runs are too long for CI and are kept as make targets. Both run at tt (1.4 V, 27 C) with trim code 19 (LO 419.9 MHz, IF 19.9 MHz), the code that the trim search picks there, and with the same combined models of the kit as the sign-off runs. The figures below are from the schematic view at commit 778777b, before the ring's trim range, the detector's reset and the sequencer's sig preset were changed and before the core was drawn. They are superseded and are not used as current figures: since 778777b the ring was redesigned and drawn, it got its own enable from tick 48, and the detector, the IF amplifier's reset and the sequencer changed. They have not been rerun. `make full-bit` and `make chain-transistors` now take trim code 9, the code of the present ring at tt.

Full-bit carrier
----------------

``make full-bit`` runs the whole chain from reset with two idle bits and one '1'. The carrier is on for the whole '1' bit at eight carrier phases (0 to 315 degrees in steps of 45), and at phase 0 with the transmitter leading and lagging the frame by 2.5 us. At that commit the CI benches keyed the carrier only from tick 30 to 66.

.. list-table::
   :header-rows: 1

   * - Case
     - sig - base at -55 dBm (mV)
     - Bit read
   * - phases 0 to 315 degrees
     - 316.29 to 316.88
     - 1 in every case
   * - leading by 2.5 us
     - 316.41
     - 1
   * - lagging by 2.5 us
     - 316.41
     - 1

- The spread over the eight phases is 0.016 dB, and 0.016 dB with the lead and lag cases, against the 0.5 dB allowed.
- The step equals decode55's first '1' (316.4 mV), so keying the carrier from tick 30 leaves the signal sample where the full-bit carrier puts it.
- The ten runs took 8,589 s of CPU, 625 to 917 s each.

An earlier run of this target read the kit's other model library and gave 160 mV. It is not used (see the design failures).

All-transistor chain
--------------------

``make chain-transistors`` runs decode55's first frames (two idle bits, then 110 at -55 dBm) with the gate-level sequencer at transistor level inside the chain, in place of the RTL in d_cosim. Its power is compared with decode55's sum of the chain run and the separate gate-level run.

.. list-table::
   :header-rows: 1

   * - Figure
     - All-transistor run
     - decode55 (CI run)
   * - bits read (idle, idle, 1, 1, 0)
     - 00110
     - 00110
   * - sig - base of the two '1' bits (mV)
     - 316.9, 143.8
     - 316.4, 144.6
   * - chain and bias (uW)
     - 30.06
     - 29.61
   * - logic (uW)
     - 2.46
     - 2.45
   * - total (uW)
     - 32.53
     - 32.06

- The two totals differ by 1.5%, inside the 5% allowed.
- The run took 6,454 s of CPU, against 1,482 s for both runs of decode55.

An earlier run with the kit's other model library gave 33.4 uW. It is not used.

Wake word with its bit edges at tick 60
---------------------------------------

``make tick60`` sends the sequencer's wake word, 1111 1001 1001 0100, at -55 dBm on the whole chain at
tt (schematic view, trim code 9, IF 18.4 MHz), with the transmitter's bit edges at tick 60 of the
frame. The word is run in four chunks of four bits in parallel. Each chunk starts from reset and
sends the bit before it first, so the resonator and the detector start as the whole word would leave
them, and one idle bit after it. The run was made at commit 1658063, with the schematic ring that was
later redesigned and drawn, and before the ring got its own enable. Its figures are superseded and
have not been rerun. It took 11,791 s of CPU.

.. list-table::
   :header-rows: 1

   * - Bits
     - Sent
     - Read
     - sig - base (mV)
   * - 0 to 3
     - 1111
     - 1111
     - 314.4, 313.9, 313.9, 273.0
   * - 4 to 7
     - 1001
     - 1011
     - 273.0, 1.0, 162.3, 273.5
   * - 8 to 11
     - 1001
     - 1011
     - 273.0, 1.0, 162.3, 273.5
   * - 12 to 15
     - 0100
     - 1100
     - 165.2, 274.0, 1.1, 1.4

- Each window reads bit k from tick 40 to 60 and bit k + 1 from tick 60 to 65. A '1' that ends at
  tick 60 leaves the detector high (273 mV), and a '1' that starts there rings the resonator up to
  about 160 mV by the signal sample, well above the slicer's threshold. Each window therefore reads
  the OR of two bits, and three of the sixteen bits read wrong, so the word is not found in this
  phase.
- Bit 3 reads 273 mV where the whole word would give about 314 mV, because its chunk ends with an idle
  bit. It reads 1 either way.
- The frame shift that finds the word after 32 bits is not run on transistors, since 48 or more
  chain bits would take about ten CPU-hours. The sequencer bench runs the same word at tick 60
  around the chain model and finds it after one shift (cases wake_merged_before_shift and
  wake_after_shift).


Mismatch yield at 1.3 V
-----------------------

``make yield`` runs the mismatch bench at ss_cold (1.3 V) with 200 samples at 0 C and 200 at 70 C, on the extracted detector, sample-and-hold and slicer and the schematics of the rest, with signoff's fixed seeds, as CI. measure/yieldstats.py writes the table below from the run's logs, and the table names the commit that the run was made at.

At 6f1c528, whose circuits are those of the CI run of 536ab8b, every one of the 400 samples decoded 10, which bounds the yield at 98.5% at each end. The margin's mean is 11.96 mV at 0 C and 10.95 mV at 70 C, with a sigma of 0.73 and 0.62 mV, and the smallest margin is 8.45 mV. The weaker decision is the '0', and the margin is taken against the slicer's 12 mV design threshold. The slicer's own threshold spread under mismatch (sigma about 1.1 mV, see the drawn blocks) is not in the margin but is in every decision, so the decisions, not the margin, give the yield. An earlier run at f6fc17c, before the IF amplifier was resized and drawn, also decoded all 400, with a margin sigma of 0.04 and 0.10 mV. The spread grew with the resized IF amplifier, whose pairs are 3 um wide where they were 8 um, and no run has split the cause further.

.. include:: yield_long.rst
