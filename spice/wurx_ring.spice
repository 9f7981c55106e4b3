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
xm_refd vpr vpr vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.25 nf=25 ad=3.63 as=3.63 pd=32 ps=32 ; 25 DAC units at 80 nA
xm_refoff vpr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; DAC off while disabled

* TRIM DAC, 80 NA UNITS INTO THE STARVING DIODE
* Every DAC device is built from 0.5 um fingers. Whole widths from 0.5 to 8 um differ by up to 5x in
* current per um at this subthreshold bias, which made the code non-monotonic.
xm_fix vn vpr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=16 ad=2.32 as=2.32 pd=20.6 ps=20.6 ; 16 fixed units put code 0 near 380 MHz at ff
xm_sw0 s0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_leg0 vn vpr s0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_sw1 s1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_leg1 vn vpr s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sw2 s2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_leg2 vn vpr s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=4 ad=0.58 as=0.58 pd=5.2 ps=5.2
xm_sw3 s3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_leg3 vn vpr s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=8 ad=1.16 as=1.16 pd=10.3 ps=10.3
xm_sw4 s4 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_leg4 vn vpr s4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=16 ad=2.32 as=2.32 pd=20.6 ps=20.6

* STARVING BIAS, STAGES RUN AT 4X THE DIODES
xm_nd vn vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_noff vn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_nc vp vn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_pd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_poff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP KICK
* The falling en_b edge pulls vpr and vp down and the en edge pushes vn up, close to their final levels.
* Without it vp, which carries only about 1 uA, needs some 60 ns to reach bias at the lowest code.
* An overshoot clears within a few ns because the diodes are then strongly on.
xc_kr vpr en_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 1 V step on vpr
xc_kp vp en_b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.9 V step on 120 fF of starving gates
xc_kn vn en sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; about 0.8 V step on vn

* RING STAGE 1
xm_1ps p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide so ss at 1.3 V keeps headroom
xm_1p n1 n3 p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long lvt input cancels the drift over temperature
xm_1n n1 n3 q1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; lvt gains more speed at ss and 1.3 V than at ff, which narrows the spread
xm_1ns q1 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING STAGE 2
xm_2ps p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_2p n2 n1 p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_2n n2 n1 q2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_2ns q2 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING STAGE 3
xm_3ps p3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_3p n3 n2 p3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.9 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_3n n3 n2 q3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_3ns q3 vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
