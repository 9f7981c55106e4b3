* wurx_envdet
.subckt wurx_envdet in_p in_n en rst_n vbn out vdd vss

* CONTROL INVERTERS
xie1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xie2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xir1 rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xir2 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FOLLOWERS
xsw drn enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supply cut
xfp drn in_p out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 1 uA
xfn drn in_n out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_drn drn vss 5f $ wire

* TAIL
xta tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units, 1 uA a side
xtb out en tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side switch

* HOLD CAPACITOR
xch out vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86 $ 15 pF

* RESET
* The tail slews down at only 0.13 V/us, so out is emptied while en or rst_n is low. Every window
* then starts from ground whatever the previous bit left, and the followers bring out to within
* about 2 mV of its quiescent level by the baseline sample.
xrs out rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xre out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so the 15 pF empties over about 1 us at under 40 uA
cw_out out vss 10f $ wire
.ends wurx_envdet
