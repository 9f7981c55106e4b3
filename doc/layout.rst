Drawn baseband blocks
=====================

The envelope detector, the sample-and-hold and the slicer are drawn by Magic Tcl scripts in layout/, which place the kit's device generators and wire them by hand-placed paint. `make layout` writes build/layout/wurx_envdet.gds, wurx_sh.gds and wurx_slicer.gds, and `make layout-png` renews the pictures below. Each block has its own configuration of kind analog (signoff/wurx_envdet.toml, signoff/wurx_sh.toml and signoff/wurx_slicer.toml), and the chain configuration simulates the three extractions, capacitance only.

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

In the sample-and-hold, the base half and the sig half are mirror images about the centre line, each with its switch, half-size dummies and clock inverter, and with its 1 pF MIM capacitor (22 um by 22 um) below. The switches sit innermost, so the in track is short and shared. The top plates come down through a via stack 1.8 um above the bottom plate.

The detector follows the same plan around its hold capacitor. The two followers (nfet_01v8_lvt, 4 um by 0.5 um, two 2 um fingers each) sit in one row as dummy, p, n, n, p, dummy, so each follower has one finger in each orientation and both share a centroid. The 15 pF hold capacitor is sixteen MIM units of 21.4 um in a 4 x 4 array, bottom plates joined by one metal 3 sheet and top plates by a metal 4 bar. Each top plate is contacted over a fifth of its width, because Magic counts metal 4 over metal 3 as wiring even under the plate that shields it (see the design failures). The block is 96.6 um by 113.8 um, and the capacitor takes most of it.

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

The ring oscillator, wurx_ring, is drawn by layout/wurx_ring.tcl. Every device's width, length and finger count sits in one table at the top of the script, so a new schematic size is a table edit. The block is 95.2 um by 57.4 um (5461.6 um2 bounding box).

.. image:: wurx_ring.png

The block is placed as follows:

- The three kick capacitors (MIM, 7, 10 and 6 um) sit along the bottom edge, top plate up through via3 as in the sample-and-hold.
- Above them are an NMOS row and a PMOS row in the baseline plan. They hold the enable and trim inverters, the five trim switches, the reference mirror units with their drain switch, the starving diodes and the off devices.
- The DAC is one row of unit fingers (pfet_01v8, 0.5 um by 0.25 um) along the top edge. It holds the 25 reference diode units, the 16 fixed units and the legs of 1, 2, 4, 8 and 16 units, with a dummy at each end. Each group is spread evenly over one half of the row and mirrored into the other, so every centroid lies on the row's centre. Only leg 0 and one diode unit, whose counts are odd, sit side by side at the centre. A tap strip runs above the gates because the row is longer than the latch-up distance.
- The ring core is on the right. It holds the three stages in ring order, then the NAND column of the LO buffer and its output inverter. lo leaves on metal 2 at the right (east) edge, which is the edge that faces the mixer.
- Metal 3 spines between the rows and the core join the channels. The core's bias, supply and enable nets reach the spines on metal 4.

Each core column is built like an inverter. The input pair (pfet_01v8_lvt above nfet_01v8_lvt) has its gate contacts facing each other across a 1 um band, joined by a metal 1 gate strap. The drain strap runs beside the pair, and the preset device sits next to it. The starving PMOS stands above the pair and the starving NMOS below, each on the pair's source strip, so every stage's starving mirror lies beside the others and the diodes' gates run along one metal 1 line (vp at the top, vn at the bottom).

A stage node runs from its drain strap along metal 1 in the band to the next column's gate strap. n3 also goes back to stage 1 along 5.9 um of metal 2, so n1 and n2 each carry a metal 2 track of the same length from their own drain straps. That keeps the three stage delays equal. n3 carries the NAND's gates as well, as in the schematic.

Wiring capacitance from Magic's extraction at commit d4fd540 (`signoff extract signoff/wurx_ring.toml wurx_ring`), summed over every capacitor that touches the net, coupling included:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - n1
     - 2.60
   * - n2
     - 2.56
   * - n3
     - 3.18
   * - lo_b
     - 1.61
   * - lo
     - 1.43

About 1.6 fF of each stage node is the drain and gate straps, the jumper and the fingers' own contact metal. The rest is the equal-length metal 2. This is more than twice the 1 fF per node that the ring's redesign allows, and it costs the ring about half its frequency (see the design failures).

The ring's own configuration, signoff/wurx_ring.toml, holds two rows on the block alone (benches/ring_lo.sp, code 16, lo loaded with 15 fF, bias from wurx_bias). Its fault leaves out the via that lands n3's return on stage 1, and LVS catches it. `signoff run signoff/wurx_ring.toml` at commit d4fd540 passes DRC, LVS, extraction, both rows and the fault. The bench takes 2.2 to 2.5 s of CPU at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - LO at code 16 (150 to 700 MHz)
     - 247.2 MHz
     - 177.2 MHz
     - 289.9 MHz
   * - LO swing at code 16 (at least 1.1 V)
     - 1.437 V
     - 1.356 V
     - 1.521 V

The chain's trim and start-up benches on the extracted ring at commit d4fd540 (`signoff sim signoff/wurx.toml trim --corner ss_cold`, the same at ff_hot, and `signoff sim signoff/wurx.toml startup --corner tt`), beside the schematic (`--schematic`), give the figures below. No code of the extracted ring reaches the band at either corner.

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
     - 0
     - codes 0 to 3 below 167, up to 199.9
     - 153.4 (from a stopped read)
     - 9
     - 272.1 to 377.3
   * - ss_cold
     - 70 C
     - 0
     - 147.7 to 214.3
     - 4.6
     - 14
     - 288.6 to 385.8
   * - ff_hot
     - 0 C
     - 0
     - 189.7 to 342.2
     - 6.2
     - 6
     - 381.8 to 628.4
   * - ff_hot
     - 70 C
     - 0
     - 187.9 to 357.5
     - 8.0
     - 6
     - 376.0 to 634.4

The trim bench reads 0 MHz for a ring slower than 167 MHz, so the 153.4 MHz step at ss_cold and 0 C is the edge of that window and not a true step. The LO's first full-swing cycle at tt comes 33.7 ns after en on the extraction, against 2.4 ns on the schematic, because the bias nodes carry their wiring (vn 87 fF, vpr 110 fF, vp 46 fF) and the kicks move them less.
