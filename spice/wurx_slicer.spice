* wurx_slicer
.subckt wurx_slicer sig base clk q vdd vss

* CLOCK INVERTER
xic1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT PAIR
* Eleven fingers against nine place the threshold near 12 mV in sig - base. Each finger has its
* own diffusion in the common-centroid array, and the drains of both end dummies sit on p2, so p1
* and p2 carry the same drain area. The threshold then follows the current ratio and not a
* capacitance ratio. The long tail limits the current, which keeps the threshold flat over input
* level.
* Offset is set by gate area. The lvt PMOS matches to 10.9 mV um, and the pair refers its own
* mismatch to the input one to one, so it takes 14 um2 a finger (1.3 mV for the pair). A finger
* of 2 um by 0.5 um gave 4.9 mV. The fingers stay at length 1 because length 2 raises the lvt
* threshold enough that the pair starves at 0.75 V input and ss_cold.
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ current-limited tail, 4 um wide for speed at 0.75 V input
xin1 p1 sig tail vdd sky130_fd_pr__pfet_01v8_lvt w=154 l=1 nf=11 ad=44.66 as=44.66 pd=314.38 ps=314.38 $ 11 fingers, 0.9 mV
xin2 p2 base tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=9 ad=36.54 as=36.54 pd=257.22 ps=257.22 $ 9 fingers, 1.0 mV
xdum1 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ end dummy, drain area for p2
xdum2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ end dummy, drain area for p2

* LATCH
* A latch PMOS threshold step reaches the input at about a tenth, and a latch NMOS or reset step
* at under 0.01, because the NMOS turn on only after the PMOS have decided. The PMOS pair takes
* 6 um2 each (0.45 mV each at the input, 2 mV at 1 um by 0.35 um), and its length stays short
* because a longer lvt device starves p1 and p2 at 0.75 V input. The NMOS stay minimum.
xlp1 outa outb p1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.45 mV
xlp2 outb outa p2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.45 mV
xln1 outa outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.06 mV
xln2 outb outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.06 mV

* RESET
* Reset steps reach the input at under 0.1 mV, so the devices stay minimum.
xr1 outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2 outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3 p1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr4 p2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR LATCH
* Both latch outputs rest low between clocks, so NOR gates hold q.
xna1 q outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna3 qx outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna4 q qb qx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 qb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb3 qbx outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb4 qb q qbx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends wurx_slicer
