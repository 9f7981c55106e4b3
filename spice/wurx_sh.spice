* wurx_sh
.subckt wurx_sh in smp_base smp_sig base sig vdd vss

* CLOCK INVERTERS
xib1 smp_base_b smp_base vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib2 smp_base_b smp_base vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xis1 smp_sig_b smp_sig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xis2 smp_sig_b smp_sig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BASELINE
* Both capacitors' bottom plates sit on vdd, like the detector's hold capacitor.
* Low-threshold gates, because standard devices leave a dead band at ss and 1.3 V.
xbn in smp_base base vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp in smp_base_b base vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbdn base smp_base_b base vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half-size dummy
xbdp base smp_base base vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
xcb base vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF

* SIGNAL
xsn in smp_sig sig vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp in smp_sig_b sig vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdn sig smp_sig_b sig vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half-size dummy
xsdp sig smp_sig sig vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy
xcs sig vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
.ends wurx_sh
