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
