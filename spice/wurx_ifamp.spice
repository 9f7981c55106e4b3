* wurx_ifamp
.subckt wurx_ifamp in_p in_n en rst1 rst2 rst3 vbn out_p out_n vdd vss

* INPUT BIAS
xmcm0 ncm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, 1 uA
xmcm1 dcm en ncm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side switch
xmcm2 dcm dcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, to leave tail headroom at ss
xrcm dcm vcm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ filter against reset kicks
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BLEED GATE LINE
* Kept apart from vcm, because a reset kick on the bleed gates would move the
* output common mode that the detector follows.
xmbp0 nbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit, 1 uA
xmbp1 vbp en nbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain-side switch
xmbp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 fingers at 1 uA

* STAGES
* Each stage output and the coupled gate behind it are one node above a few MHz, sized for the drawn
* block's loads: the coupling capacitor's bottom plate (12 fF) and about 13 fF of wiring (10 fF at the
* output, 3 fF at the gate), beside the gate resistor's own 7 fF. The pairs, loads and differential
* shorts were made smaller for it, and the tails carry 9 uA, because at 8 uA 10 fF more a node took
* the upper edge from 46.6 to 36.8 MHz at ss_cold. The first stage's input carries the same plate and
* wiring. The drawn block's extraction stands in for these estimates.

* STAGE 1
xc1p in_p g1p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF coupling
xc1n in_n g1n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr1p g1p vcm vss sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kohm, keeps the chain corner under 1 MHz at ff
xr1n g1n vcm vss sky130_fd_pr__res_high_po w=0.35 l=400
xs1p g1p rst1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS, vcm sits 0.9 to 1.4 V
xs1n g1n rst1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1d g1p rst1b g1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ differential short, blocks the IF during the baseline; narrow, as it loads the mixer
xi1a rst1b rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset inverter
xi1b rst1b rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt1a t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ 9 units, 9 uA, for the band with the drawn loads
xt1b s1 en t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain-side switch
xm1p o1n g1p s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 1.5 um fingers, weak inversion at 4.5 uA
xm1n o1p g1n s1 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd1a vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ end dummies of the pair
xd1b vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl1p o1p o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ diode load, gain = pair current over diode current
xl1n o1n o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xb1p o1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 nf=6 ad=2.088 as=2.088 pd=15.98 ps=15.98 $ six 1.2 um fingers, whose narrow width gives 2.5 uA and leaves 2 uA in the diode
xb1n o1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 nf=6 ad=2.088 as=2.088 pd=15.98 ps=15.98

* STAGE 2
xc2p o1p g2p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF coupling
xc2n o1n g2n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr2p g2p vcm vss sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kohm, keeps the chain corner under 1 MHz at ff
xr2n g2n vcm vss sky130_fd_pr__res_high_po w=0.35 l=400
xs2p g2p rst2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS, vcm sits 0.9 to 1.4 V
xs2n g2n rst2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2d g2p rst2b g2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ differential short, blocks the IF during the baseline
xi2a rst2b rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset inverter
xi2b rst2b rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2a t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ 9 units, 9 uA, for the band with the drawn loads
xt2b s2 en t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain-side switch
xm2p o2n g2p s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 1.5 um fingers, weak inversion at 4.5 uA
xm2n o2p g2n s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2a vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ end dummies of the pair
xd2b vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2p o2p o2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ diode load, gain = pair current over diode current
xl2n o2n o2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xb2p o2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 nf=6 ad=2.088 as=2.088 pd=15.98 ps=15.98 $ six 1.2 um fingers, whose narrow width gives 2.5 uA and leaves 2 uA in the diode
xb2n o2n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 nf=6 ad=2.088 as=2.088 pd=15.98 ps=15.98

* STAGE 3
xc3p o2p g3p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF coupling
xc3n o2n g3n sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xr3p g3p vcm vss sky130_fd_pr__res_high_po w=0.35 l=400 $ about 400 kohm, keeps the chain corner under 1 MHz at ff
xr3n g3n vcm vss sky130_fd_pr__res_high_po w=0.35 l=400
xs3p g3p rst3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ PMOS, vcm sits 0.9 to 1.4 V
xs3n g3n rst3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3d g3p rst3b g3n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ differential short, blocks the IF during the baseline
xi3a rst3b rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset inverter
xi3b rst3b rst3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt3a t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=9 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ 9 units, 9 uA, for the band with the drawn loads
xt3b s3 en t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain-side switch
xm3p out_n g3p s3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two 1.5 um fingers, weak inversion at 4.5 uA
xm3n out_p g3n s3 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd3a vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ end dummies of the pair
xd3b vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3p out_p out_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ diode load, gain = pair current over diode current
xl3n out_n out_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xb3p out_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 nf=6 ad=2.088 as=2.088 pd=15.98 ps=15.98 $ six 1.2 um fingers, whose narrow width gives 2.5 uA and leaves 2 uA in the diode
xb3n out_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.5 nf=6 ad=2.088 as=2.088 pd=15.98 ps=15.98
.ends wurx_ifamp
