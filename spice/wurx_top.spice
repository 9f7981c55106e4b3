* wurx_top
.subckt wurx_top rf_in ibias ref_clk rst_n trim4 trim3 trim2 trim1 trim0 seq_clk seq_rst_n
+ seq_en_fe seq_en_ed seq_en_lo seq_rst_if1 seq_rst_if2 seq_rst_if3 seq_smp_base seq_smp_sig seq_clk_slice q vdd vss

* BIAS
xbias ibias vbn vdd vss wurx_bias

* SEQUENCER BUFFERS
xb_clk ref_clk vss vss vdd vdd seq_clk sky130_fd_sc_hd__buf_2
xb_rst rst_n vss vss vdd vdd seq_rst_n sky130_fd_sc_hd__buf_2
xb_fe seq_en_fe vss vss vdd vdd en_fe sky130_fd_sc_hd__buf_2
xb_ed seq_en_ed vss vss vdd vdd en_ed sky130_fd_sc_hd__buf_2
xb_lo seq_en_lo vss vss vdd vdd en_lo sky130_fd_sc_hd__buf_2
xb_r1 seq_rst_if1 vss vss vdd vdd rst_if1 sky130_fd_sc_hd__buf_2
xb_r2 seq_rst_if2 vss vss vdd vdd rst_if2 sky130_fd_sc_hd__buf_2
xb_r3 seq_rst_if3 vss vss vdd vdd rst_if3 sky130_fd_sc_hd__buf_2
xb_sb seq_smp_base vss vss vdd vdd smp_base sky130_fd_sc_hd__buf_2
xb_ss seq_smp_sig vss vss vdd vdd smp_sig sky130_fd_sc_hd__buf_2
xb_sl seq_clk_slice vss vss vdd vdd clk_slice sky130_fd_sc_hd__buf_2

* CONTROL WIRES
* en_fe runs to the mixer and the IF amplifier, so it gets the longest wire. en_lo runs beside it
* as far as the mixer, where the ring is placed.
cw_fe en_fe vss 25f
cw_ed en_ed vss 15f
cw_enlo en_lo vss 20f
cw_r1 rst_if1 vss 10f
cw_r2 rst_if2 vss 10f
cw_r3 rst_if3 vss 10f
cw_sb smp_base vss 10f
cw_ss smp_sig vss 10f
cw_sl clk_slice vss 10f
cw_rst seq_rst_n vss 15f
cw_q q vss 10f
cw_lo lo vss 10f

* RF AND LO
xmix rf_in lo en_fe vbn if_sig if_ref vdd vss wurx_mixer
xring en_lo trim4 trim3 trim2 trim1 trim0 vbn lo vdd vss wurx_ring

* BASEBAND
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd vss wurx_ifamp
xdet if_p if_n en_ed seq_rst_n vbn det vdd vss wurx_envdet
xsh det smp_base smp_sig base sig vdd vss wurx_sh
xslicer sig base clk_slice q vdd vss wurx_slicer
.ends wurx_top
