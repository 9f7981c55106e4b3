* wurx_bias
.subckt wurx_bias ibias vbn vdd vss
* reference diode, always on
xm0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate filter, keeps switching kicks off the shared vbn line
xr0 ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=30
xc0 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends wurx_bias
