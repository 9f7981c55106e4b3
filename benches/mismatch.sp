wurx IF-fed chain from reset with the sequencer RTL, the bits 10
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ifamp.spice
.include ../spice/wurx_envdet.spice
.include ../spice/wurx_sh.spice
.include ../spice/wurx_slicer.spice

* Differential IF amplitude, peak, that -50 dBm gives at the mixer output at ss_cold (noise bench).
.param amp=17.4m
.param fif=20e6
.param tick=100n

* Tick k of frame n starts at (100 n + k) ticks less 50 ns, because the first ref_clk edge
* comes at 50 ns and starts tick 1. The IF is keyed to the window of frame 0, the '1'.
.param ton='(40 - 0.5)*tick'
.param toff='(65 - 0.5)*tick'

* SUPPLY, BIAS AND INPUTS
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
rclk clk_src ref_clk 100
vrst rst_src 0 pwl(0 0 25n 0 25.2n {vdd})
rrst rst_src rst_n 100
vtest test 0 0

* SEQUENCER RTL
* ref_clk reaches the sequencer through its bridge alone. A kit buffer on it switched the
* chain's step down at every edge of the idle bits, and took a third of the CPU time.
.model to_logic adc_bridge(in_low='vdd/2 - 1m' in_high='vdd/2' rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef='vdd/2' t_rise=200p t_fall=200p)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wurx_seq_cosim.vvp"]
abridge_in [ref_clk seq_rst_n test q] [d_clk d_rst_n d_test d_q] to_logic
aseq [d_clk d_rst_n d_test d_q] [d_en_fe d_en_ed d_en_lo d_rst1 d_rst2 d_rst3 d_base d_sig d_slice d_data d_strobe d_wake]
+ sequencer
abridge_out [d_en_fe d_en_ed d_en_lo d_rst1 d_rst2 d_rst3 d_base d_sig d_slice d_data d_strobe d_wake]
+ [seq_en_fe seq_en_ed seq_en_lo seq_rst_if1 seq_rst_if2 seq_rst_if3 seq_smp_base seq_smp_sig seq_clk_slice data data_strobe wake]
+ to_analog
cl_lo seq_en_lo 0 5f $ no ring in this bench
cl_data data 0 5f
cl_strobe data_strobe 0 5f
cl_wake wake 0 5f

* CONTROL BUFFERS AND WIRES
xb_rst rst_n 0 0 vdd vdd seq_rst_n sky130_fd_sc_hd__buf_2
xb_fe seq_en_fe 0 0 vdd vdd en_fe sky130_fd_sc_hd__buf_2
xb_ed seq_en_ed 0 0 vdd vdd en_ed sky130_fd_sc_hd__buf_2
xb_r1 seq_rst_if1 0 0 vdd vdd rst_if1 sky130_fd_sc_hd__buf_2
xb_r2 seq_rst_if2 0 0 vdd vdd rst_if2 sky130_fd_sc_hd__buf_2
xb_r3 seq_rst_if3 0 0 vdd vdd rst_if3 sky130_fd_sc_hd__buf_2
xb_sb seq_smp_base 0 0 vdd vdd smp_base sky130_fd_sc_hd__buf_2
xb_ss seq_smp_sig 0 0 vdd vdd smp_sig sky130_fd_sc_hd__buf_2
xb_sl seq_clk_slice 0 0 vdd vdd clk_slice sky130_fd_sc_hd__buf_2
cw_rst seq_rst_n 0 15f
cw_fe en_fe 0 25f
cw_ed en_ed 0 15f
cw_r1 rst_if1 0 10f
cw_r2 rst_if2 0 10f
cw_r3 rst_if3 0 10f
cw_sb smp_base 0 10f
cw_ss smp_sig 0 10f
cw_sl clk_slice 0 10f
cw_q q 0 10f

* IF SOURCE
vkey key 0 pwl(0 0 'ton' 0 'ton+2n' 1 'toff' 1 'toff+2n' 0)
bsp sp_src 0 v = 0.9 + amp/2*v(key)*sin(2*pi*fif*(time - ton))
bsn sn_src 0 v = 0.9 - amp/2*v(key)*sin(2*pi*fif*(time - ton))
rsp sp_src if_sig 30k $ mixer output resistance
rsn sn_src if_ref 30k

* CHAIN
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd 0 wurx_ifamp
xdet if_p if_n en_ed seq_rst_n vbn det vdd 0 wurx_envdet
xsh det smp_base smp_sig base sig vdd 0 wurx_sh
xslicer sig base clk_slice q vdd 0 wurx_slicer

.control
set num_threads=1
save v(sig) v(base) v(data) v(data_strobe) v(vdd)
let tick = 100n
let t_held_one = (65.9 - 0.5)*tick
let t_held_zero = (165.9 - 0.5)*tick
let t_read_one = (67.5 - 0.5)*tick
let t_read_zero = (167.5 - 0.5)*tick
let t_stop = (168 - 0.5)*tick
tran 1n $&t_stop 0 2n

* SAMPLES AND DECISIONS
* The slicer threshold is taken at its design value of 12 mV for the margin.
let diff = v(sig) - v(base)
let vdd_level = 1e3
let held_one = -1
let held_zero = 1
let data_one = -1
let data_zero = 1e3
let strobe_one = -1
let strobe_zero = -1
meas tran vdd_level find v(vdd) at=10n
meas tran held_one find diff at=$&t_held_one
meas tran held_zero find diff at=$&t_held_zero
meas tran data_one find v(data) at=$&t_read_one
meas tran data_zero find v(data) at=$&t_read_zero
meas tran strobe_one find v(data_strobe) at=$&t_read_one
meas tran strobe_zero find v(data_strobe) at=$&t_read_zero

* A value still at its preset was not measured, and no decision is counted then.
let missed = 0
if vdd_level = 1e3
  let missed = missed + 1
end
if held_one = -1
  let missed = missed + 1
end
if held_zero = 1
  let missed = missed + 1
end
if data_one = -1
  let missed = missed + 1
end
if data_zero = 1e3
  let missed = missed + 1
end
if strobe_one = -1
  let missed = missed + 1
end
if strobe_zero = -1
  let missed = missed + 1
end
let half = vdd_level/2
let correct = 0
if strobe_one > half
  if data_one > half
    let correct = correct + 1
  end
end
if strobe_zero > half
  if data_zero < half
    let correct = correct + 1
  end
end
if missed > 0
  let correct = 0
end
let one_mv = 1000*held_one
let zero_mv = 1000*held_zero
let margin_one = one_mv - 12
let margin_zero = 12 - zero_mv
let margin_mv = margin_one
if margin_zero < margin_one
  let margin_mv = margin_zero
end
echo "sig_base_one_mv = $&one_mv"
echo "sig_base_zero_mv = $&zero_mv"
echo "bits_correct = $&correct"
echo "margin_mv = $&margin_mv"
shell python3 $ROOT/measure/cputime.py
.endc
.end
