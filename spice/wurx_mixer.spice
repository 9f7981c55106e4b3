* wurx_mixer
.subckt wurx_mixer rf_in lo en vbn if_sig if_ref vdd vss

* GATE BIAS, ALWAYS ON
* Degenerated mirror from vbn: its current is set by the gate-source difference
* against the bias diode over a poly resistor, so the RF gm follows 1/R like the loads.
xmb1 pgate vbn ndeg vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 units of the vbn diode
xrb1 ndeg vss vss sky130_fd_pr__res_high_po w=0.35 l=130  $ about 0.6 uA at tt
xmb2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 gbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA into the gate diode
xmb4 gbias gbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08  $ one finger of the RF device

* gate feeds, same R and C on both gates
xrg1 gbias rf_gate vss sky130_fd_pr__res_high_po w=0.35 l=470  $ about 500 kohm
xrg2 gbias ref_gate vss sky130_fd_pr__res_high_po w=0.35 l=470

* RF DIVIDER
xc1 rf_in rf_gate sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ DC block and top of divider
xc2 rf_gate vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xc3 ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34  $ replica of xc1, grounded
xc4 ref_gate vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
cw_rf rf_in vss 20f  $ wire

* SIGNAL HALF
xm1 sig_src rf_gate sig_sw vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=16 ad=2.9 as=2.9 pd=40 ps=40  $ wide for weak inversion at 16 uA
xm2 if_sig lo sig_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58  $ LO switch
xm3 sig_sw en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6  $ enable, about 60 ohm
xr1 vdd if_sig vss sky130_fd_pr__res_high_po w=0.35 l=28
xc5 if_sig vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ IF pole near 80 MHz, trims the LO ripple

* REPLICA HALF
xm4 ref_src ref_gate ref_sw vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=16 ad=2.9 as=2.9 pd=40 ps=40
xm5 if_ref lo ref_src vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xm6 ref_sw en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.6 ps=11.6
xr2 vdd if_ref vss sky130_fd_pr__res_high_po w=0.35 l=28
xc6 if_ref vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

cw_sig if_sig vss 5f  $ wire
cw_ref if_ref vss 5f  $ wire
.ends wurx_mixer
