* wurx_ring
.subckt wurx_ring en trim4 trim3 trim2 trim1 trim0 vbn lo vdd vss

* ENABLE AND TRIM INVERTERS
xm_enp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the kick capacitors
xm_enn en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_t0p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_t0n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_t1p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_t1n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_t2p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_t2n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_t3p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_t3n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_t4p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_t4n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE, 2 UA FROM VBN
xm_ref0 ref_d vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror unit, 1 uA
xm_ref1 ref_d vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second unit for a faster start
xm_refsw vpr en ref_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drain-side switch, vbn stays put
xm_refd vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=12 ad=0.942 as=0.942 pd=10.27 ps=10.27 ; 12 DAC units at 167 nA
xm_refoff vpr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; DAC off while disabled

* TRIM DAC, 167 NA UNITS INTO THE STARVING DIODE
* Every DAC device is a whole number of 0.5 x 2 um fingers, so the legs can be interleaved about one centre.
* A 0.5 x 0.25 um finger at 80 nA has about 37% current sigma and reversed the 15 to 16 carry on about a
* third of dies. The longer finger at twice the current still reverses it on one die of 40, and the
* 67 fingers load vpr with only about 0.5 pF, which the start-up kick can still move. Larger units
* remove the reversal but slow vpr's settling past 300 ns.
xm_fix vn vpr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=24 ad=1.812 as=1.812 pd=19.75 ps=19.75 ; 24 fixed units set the span of the code

* LEGS AND THEIR SWITCHES
* Each switch is as wide as its leg has units, at 0.5 um a unit, so every leg loses the same share of its
* current. The units run at little overdrive, where a few mV across a source switch cost several percent, and
* switches that were not scaled left the major carries about a fifth of an LSB short.
* The kit's corner shift of the threshold grows as an instance's width falls, so this schematic, with a
* leg as one device of all its fingers, leaves the weights at ss and ff: the one-finger leg runs 5% weak
* at ss_cold and 3% strong at ff_hot. The extraction keeps each finger's width, and there every carry
* step lies within 0.5 MHz of its neighbours at ss_cold and ff_hot.
xm_sw0 s0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_leg0 vn vpr s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_sw1 s1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_leg1 vn vpr s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=2 ad=0.217 as=0.217 pd=2.37 ps=2.37
xm_sw2 s2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_leg2 vn vpr s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4 ad=0.362 as=0.362 pd=3.95 ps=3.95
xm_sw3 s3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_leg3 vn vpr s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=8 ad=0.652 as=0.652 pd=7.11 ps=7.11
xm_sw4 s4 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xm_leg4 vn vpr s4 vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=16 ad=1.232 as=1.232 pd=13.43 ps=13.43

* STARVING BIAS, STAGES RUN AT 3.4X THE NMOS DIODE AND 16X THE PMOS ONE
xm_nd vn vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_noff vn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, see the kick below
xm_nc vp vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half the diode's current
xm_pd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_poff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP KICK
* The falling en_b edge pulls vpr and vp down and the en edge pushes vn up, close to their final levels.
* Without it the lowest code at ss_cold has not started 130 ns after the edge.
* en_b falls over about 4 ns under the kick capacitors, and a short xm_noff held vn down for all of that
* time, so the LO started 101 ns after en at ss_cold. The 4 um xm_noff lets the kick through and still
* empties vn long before the next window.
* A larger xc_kr brings vpr down at ss_cold but overshoots at tt and ff_hot, where vpr then takes over
* 200 ns to creep back, so xc_kr keeps its size.
xc_kr vpr en_b sky130_fd_pr__cap_mim_m3_1 w=13 l=13 ; about 0.5 pF of DAC gates on vpr
xc_kp vp en_b sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; about 0.3 pF of starving gates on vp
xc_kn vn en sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* RING STAGES
* Sized for drawn wiring of 1.5 fF on n1 and n2 and 2 fF on n3, which also runs to the LO buffer, on top of
* about 9 fF of gates and junctions a node. The trim rows still hold with that wiring doubled. A ring with
* 5 fF of devices a node loses a quarter of its frequency to 1 fF of wiring, and ss_cold leaves the band.

* RING STAGE 1
xm_1ps p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87 ; wide so ss at 1.3 V keeps headroom
xm_1p n1 n3 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.75 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; long lvt input cancels the drift over temperature
xm_1n n1 n3 q1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; lvt gains more speed at ss and 1.3 V than at ff, which narrows the spread
xm_1ns q1 vn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; n1 sized for 1.5 fF of wiring

* RING STAGE 2
xm_2ps p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87
xm_2p n2 n1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.75 ad=0.365 as=0.365 pd=3.1 ps=3.1
xm_2n n2 n1 q2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xm_2ns q2 vn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; n2 sized for 1.5 fF of wiring

* RING STAGE 3
xm_3ps p3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=2 ad=6.96 as=6.96 pd=48.87 ps=48.87
xm_3p n3 n2 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.75 ad=0.365 as=0.365 pd=3.1 ps=3.1
xm_3n n3 n2 q3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xm_3ns q3 vn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; n3 sized for 2 fF of wiring, to the LO buffer too

* PRESET WHILE DISABLED
* n1 and n3 are held low and n2 high, so stage 1 sees a conflict and starts the ring on the first edge of en.
xm_r1 n1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_r3 n3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LO BUFFER, NAND WITH EN KEEPS LO LOW WHEN OFF
xm_bpa lo_b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bpb lo_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_bna lo_b n3 bm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_bnb bm en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_op lo lo_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives both mixer LO gates
xm_on lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wurx_ring
