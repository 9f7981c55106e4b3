Drawn baseband blocks
=====================

The envelope detector, the sample-and-hold, the slicer, the ring oscillator and the IF amplifier are drawn by Magic Tcl scripts in layout/, which place the kit's device generators and wire them by hand-placed paint. `make layout` writes their GDS files into build/layout/, and `make layout-png` renews the pictures below. Each block has its own configuration of kind analog (signoff/NAME.toml), and the chain configuration simulates the five extractions, capacitance only.

Floorplan
---------

Both blocks use the same plan. Every transistor is one finger from the generator, with its gate contact on top. A PMOS row in one n-well sits above an NMOS row. Metal 2 tracks run in channels above each row (gates) and below it (sources and drains), and metal 3 spines join the channels. The two nets of every differential pair have mirrored spines, one on each side.

.. image:: wurx_slicer.png

In the slicer, the input pair is one row of 22 fingers (pfet_01v8_lvt, 14 um by 1 um): a dummy at each end and sig and base fingers in the order A B A B A B A B A A B A B A B A B A B A, mirrored about the centre except for the middle pair. The two centroids lie 0.2 um apart. The latch PMOS pair (12 um by 0.5 um) sits at both ends of the array, and the latch NMOS, reset and SR latch devices are mirrored about the same centre line in the NMOS row. A tap strip in local interconnect runs above the pair, because its middle is farther than 15 um from the end taps.

The pair and the latch PMOS are sized for offset. The threshold's sigma under mismatch, on the extraction with 24 samples, is 1.12 mV at ss_cold and 1.10 mV at tt. Two layout choices hold the threshold (see the design failures):

- The end dummies have their drains on p2, so p1 and p2 carry eleven drains each.
- clkb runs up the centre line, and every differential net has a mirrored spine, so p1 and p2 carry 60.8 and 59.9 fF of wiring at ss_cold.

The earlier metal 3 trim on p2 is gone. With the larger devices the wiring no longer pulls the threshold out of its range.

.. image:: wurx_sh.png

In the sample-and-hold, the base half and the sig half are mirror images about the centre line, each with its switch, half-size dummies and clock inverter, and with its 1 pF MIM capacitor (22 um by 22 um) below. The switches sit innermost, so the in track is short and shared. The top plates come down through a via stack 1.8 um above the bottom plate. Both bottom plates rise to a vdd track in the lower channel, joined to the PMOS row's vdd by a metal 3 spine, because the stored levels are referred to the rail that sets the IF amplifier's output level.

The detector follows the same plan around its hold capacitor. The two followers (nfet_01v8_lvt, 4 um by 0.5 um, two 2 um fingers each) sit in one row as dummy, p, n, n, p, dummy, so each follower has one finger in each orientation and both share a centroid. The row sits in its own deep n-well island, with an n-well ring on vdd and a p-tap on out inside, so the followers' body is their source. The end dummies have every terminal but the gate on out, because a diffusion on vss would be forward-biased against the well. A substrate tap on vss stands between the tail and the ring, since taps inside the island do not count for latch-up. The 15 pF hold capacitor is sixteen MIM units of 21.4 um in a 4 x 4 array, bottom plates joined by one metal 3 sheet on vdd and top plates by a metal 4 bar. Each top plate is contacted over a fifth of its width, because Magic counts metal 4 over metal 3 as wiring even under the plate that shields it (see the design failures). The block is 96.6 um by 114.4 um, and the capacitor takes most of it.

.. image:: wurx_envdet.png

Results
-------

From the CI run of commit 8eaa224 (`signoff run` on each block's configuration, extracted view).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Own row
     - tt
     - ss_cold
     - ff_hot
   * - wurx_envdet
     - 10996.7
     - output step for 100 mV peak at 20 MHz, 0.94 V common mode (at least 10 mV)
     - 11.97 mV
     - 12.65 mV
     - 11.17 mV
   * - wurx_slicer
     - 2425.5
     - decision time at Vth + 5 mV, 0.55 V (at most 100 ns)
     - 8.86 ns
     - 19.51 ns
     - 5.83 ns
   * - wurx_sh
     - 2079.7
     - sig - base after sampling the same 0.55 V (at most 1 mV)
     - 0.365 mV
     - 0.296 mV
     - 0.435 mV

The chain's slicer bench on the extracted slicer gives the threshold over input common mode 0.35 to 0.75 V and the decision time at Vth + 5 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - vth_min_mv
     - vth_max_mv
     - decide_ns_max
   * - tt
     - 11.77
     - 12.39
     - 12.95
   * - ss_cold
     - 10.68
     - 11.02
     - 62.03
   * - ff_hot
     - 13.28
     - 13.75
     - 6.93

Ring
----

The ring oscillator, wurx_ring, is drawn by layout/wurx_ring.tcl. Every device's width, length and finger count sits in one table at the top of the script, so a new schematic size is a table edit. The block is 60.3 um by 83.5 um (5038 um2 bounding box), wider than first drawn because each trim switch now has 0.5 um of width for each unit of its leg.

.. image:: wurx_ring.png

The block is placed as follows:

- The three kick capacitors (MIM, 13, 18 and 8 um) sit along the bottom edge, top plate up through via3 as in the sample-and-hold.
- Above them are an NMOS row and a PMOS row in the baseline plan. They hold the enable and trim inverters, the five trim switches, the reference mirror units with their drain switch, the starving diodes and the off devices.
- The metal 3 spines stand right after the two rows, which keeps the channels short. They skip the places where a kick capacitor's riser comes up to channel C.
- The ring core is on the east side, beside the spines. It holds the three stages and the LO buffer. lo leaves on metal 2 at the east edge, which is the edge that faces the mixer. The core's supply, bias and enable lines reach the spines on metal 4.
- The DAC is an array of unit fingers (pfet_01v8, 0.5 um by 2 um) across the top, five rows of 15 cells with a dummy at each row end.

DAC array
~~~~~~~~~

The array holds the 12 reference diode units, the 24 fixed units and the legs of 1, 2, 4, 8 and 16 units, 67 in all, with 8 spare cells filled by dummies. Every cell has a partner mirrored through the array's centre that holds the same group, so every group's centroid is the centre. The pairs are filled from the centre outwards with each group spread evenly over them, and leg 0, the only group of odd count, takes the centre cell. Odd rows are flipped, so two rows share each channel, and sit half a pitch east, so that the wires of two rows never meet on one column of a shared channel. The shift keeps each pair's centroid on the centre.

Each diode unit's drain is tied to its own gate contact in metal 1, and each dummy's gate to its own source. The gate channels then carry vpr alone, and the source and drain channels carry no vpr. A tap strip in li runs along each gate channel between the tap columns at the row ends.

Ring core
~~~~~~~~~

The core is painted rather than built from the generator, so that devices can share diffusion. An NMOS row and a PMOS row face each other across a 1.25 um band that holds every gate contact and the stage nodes. West to east the columns are stage 2, stage 3, stage 1 (mirrored, drains facing west), the buffer's NAND and the output inverter, at gate pitches of 2.17, 1.60, 1.92 and 0.90 um.

- Each column's PMOS and NMOS inputs share one poly gate, contacted in the band.
- An li strap joins each column's drains. It jogs at the foot of the band, so only the PMOS drain's leg crosses the band, 0.36 um clear of the input poly.
- The starving NMOS shares its source diffusion with the input NMOS. The 0.415 um between the two gates keeps the lvt implant clear of the starving device.
- Each preset shares its input's drain diffusion. Stage 3's and stage 1's presets also share their vss strip.
- The starving PMOS (two 16 um fingers, sources outwards) stands above the PMOS row, with its middle strip on the input's source contact.
- The starving gates meet on poly bars beyond their diffusion (vp above, vn below), and the supplies run in metal 1 above the PMOS row and along a substrate tap strip below the NMOS row.

The folded order puts stage 1 and the buffer both east of stage 3, so n3 reaches its two loads without turning back, and only n1 runs back over two columns. Every stage node is an li strap, one metal 1 track in the band and the next gate's poly. n1 runs on a track low in the band and n2 and n3 on one high in the band, 0.4 um apart. n2 and n3 are lengthened to n1's 3.1 um of metal 1, so the three nodes carry the same length on the same layers. n3 carries the NAND's gate as well, as in the schematic.

Wiring capacitance from Magic's extraction at commit d93ea87 (`signoff extract signoff/wurx_ring.toml wurx_ring`), summed over every capacitor that touches the net, coupling included:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - n1
     - 1.60
   * - n2
     - 1.45
   * - n3
     - 1.78
   * - lo_b
     - 0.90
   * - lo
     - 0.73
   * - vpr
     - 106.5
   * - vn
     - 85.0
   * - vp
     - 58.8

About 0.14 fF of each stage node is the coupling from the next stage's input gate to its own drain. n1 carries more than n2 because its track crosses stage 2's and stage 3's drain legs and stage 3's gate, and because stage 3's and stage 1's drains face each other across the shared vss strip (0.13 fF between n1 and n3). The NAND's gate and the 2 um of track to it add about 0.3 fF to n3.

The bias nets carry their wiring into the start-up kicks. On the extraction the LO's first full-swing cycle at tt comes 19.8 ns after en, against 3.3 ns on the schematic.

Results
~~~~~~~

The ring's own configuration, signoff/wurx_ring.toml, holds two rows on the block alone (benches/ring_lo.sp, code 16, lo loaded with 15 fF, bias from wurx_bias). The code-16 limits lie about 15% beyond what the extracted ring holds at the corners, so a drawing that moves the ring by a third fails. Its fault leaves out n1's metal 1 track, and LVS catches it. `signoff run signoff/wurx_ring.toml` at commit d93ea87 passes DRC, LVS, extraction, both rows and the fault. The bench takes 2.3 to 2.7 s of CPU at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - LO at code 16 (320 to 550 MHz)
     - 454.4 MHz
     - 376.5 MHz
     - 478.3 MHz
   * - LO swing at code 16 (at least 1.1 V)
     - 1.453 V
     - 1.367 V
     - 1.532 V

The chain's trim bench on the extracted ring at commit d93ea87 (`signoff sim signoff/wurx.toml trim --corner ss_cold`, the same at ff_hot), beside the schematic (`--schematic`), gives the figures below. The ring is sized for its drawn wiring, so its schematic runs fast and misses the band at ff_hot and 0 C. The start-up figures above come from `signoff sim signoff/wurx.toml startup --corner tt` at the same commit, with and without `--schematic`.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Codes in band, extracted
     - LO span, extracted (MHz)
     - Largest step, extracted (MHz)
     - Codes in band, schematic
     - LO span, schematic (MHz)
   * - ss_cold
     - 0 C
     - 17
     - 288.5 to 407.8
     - 11.2
     - 7
     - 396.6 to 537.9
   * - ss_cold
     - 70 C
     - 23
     - 323.3 to 432.0
     - 6.2
     - 7
     - 396.7 to 530.9
   * - ff_hot
     - 0 C
     - 10
     - 369.7 to 575.9
     - 8.3
     - 0
     - 445.4 to 713.4
   * - ff_hot
     - 70 C
     - 9
     - 349.4 to 575.7
     - 9.3
     - 2
     - 421.3 to 693.3

At ss_cold and 0 C the low codes are still settling in the read window, because the bias nets' wiring weakens the kicks. Their steps are uneven (2.3 to 11.2 MHz, the largest between codes 0 and 1), where at 70 C no step exceeds 6.2 MHz.

IF amplifier
------------

The IF amplifier, wurx_ifamp, is drawn by layout/wurx_ifamp.tcl, with every device's size in one table at the top of the script. The signal runs north to south. Stage 1's coupling capacitors sit at the top, then each stage's rows with the next stage's two coupling capacitors right under them, and stage 3's outputs leave at the south edge. Each stage is mirrored about the block's centre line with its p side west: the pair as one array (dummy, p, n, n, p, dummy) with the nine tail units split four and five, each load beside its bleed, and the reset switches and the differential short in a row of their own, symmetric about the centre. Each top plate rises straight to its output track, and each bottom plate continues south as the gate's metal 3 spine. The gate resistors (ten stripes of 40 um) stand in columns outside the capacitors, near end on the bottom plate's outer edge, vcm end outwards. The bias section sits above stage 1, and the shared nets come down metal 3 spines on the west edge. The block is 86.4 um by 234.7 um.

.. image:: wurx_ifamp.png

Four matching choices were traded for wiring, because every femtofarad on a coupled node costs band:

- The p and n gate resistors are mirrored rather than interdigitated.
- The p and n bleeds are mirrored rather than interleaved.
- The outputs leave at the south edge, each on its own side, rather than east towards the detector, so that neither runs past the other.
- The nine tail units split four west and five east.

A stage's output and the gate behind its coupling capacitor are one node at the IF. The stages are sized for 12 fF of bottom plate and 13 fF of wiring on each such node (10 fF at the output and 3 fF at the gate). The capacitance that Magic extracts on each (`python3 measure/ifamp_nodes.py build/extracted/wurx_ifamp.spice` at commit c47b0ed), with the capacitance between the two nets of a pair counted twice:

.. list-table::
   :header-rows: 1

   * - Node
     - To vss (fF)
     - To rails and common nodes (fF)
     - To its partner (fF)
     - Effective (fF)
     - Beyond the sizing (fF)
   * - in_p + g1p
     - 15.12
     - 3.13
     - 1.81
     - 21.95
     - 6.95
   * - o1p + g2p, o2p + g3p
     - 16.34
     - 8.74
     - 2.08
     - 29.41
     - 4.41
   * - o1n + g2n, o2n + g3n
     - 17.29
     - 7.01
     - 2.08
     - 28.62
     - 3.62
   * - out_p
     - 1.29
     - 4.91
     - 0.27
     - 6.83
     - -3.17

The n side of the input and the output read within 1 fF of the p side. On the extraction the fit bench gives an upper edge of 47.0, 48.2 and 45.3 MHz at tt, ss_cold and ff_hot (`signoff sim signoff/wurx.toml fit --corner C` at c47b0ed). The block's own row, its gain at 20 MHz from a 30 kohm source a side into 15 fF, reads 32.26 to 33.19 dB (at least 32). Its fault puts stage 2's n capacitor's top plate on o1p, and LVS catches it.
