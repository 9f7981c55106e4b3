* wurx_envdet
.subckt wurx_envdet in_p in_n en rst_n vbn out vdd vss

* CONTROL INVERTERS
xie1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xie2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir1 rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir2 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FOLLOWERS
xsw drn enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supply cut
* The two followers form one common-centroid array (dummy, p, n, n, p, dummy), each finger on its
* own diffusion. Their bodies are tied to out in an isolated p-well (deep n-well on vdd), so out
* follows the gates one to one.
xfp drn in_p out out sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ weak inversion at 2 uA
xfn drn in_n out out sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* The end dummies share that well, so every terminal but the gate is on out. A diffusion on vss there
* would forward-bias against the well.
xfd1 out vss out out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end dummy
xfd2 out vss out out sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ end dummy

* TAIL
* The body tie cuts the followers' source transconductance, so the tail runs twice the old current
* to keep the no-input pedestal in sig - base small.
xta tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units, 2 uA a side
xtb out en tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side switch

* HOLD CAPACITOR
* The bottom plates sit on vdd, the rail that sets the IF amplifier's output levels, so a supply step
* moves the held level with its input.
* Sixteen units of 21.4 um in a 4 x 4 array give 14.88 pF at tt, within 0.3% of one 86 um plate once
* the perimeter term is counted.
xch1 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch2 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch3 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch4 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch5 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch6 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch7 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch8 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch9 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch10 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch11 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch12 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch13 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch14 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch15 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xch16 out vdd sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4

* RESET
* The tail slews down at only 0.13 V/us, so out is emptied while en or rst_n is low. Every window
* then starts from ground whatever the previous bit left, and the followers bring out to within
* about 2 mV of its quiescent level by the baseline sample.
xrs out rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xre out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the 15 pF empties over about 1 us at under 40 uA
.ends wurx_envdet
