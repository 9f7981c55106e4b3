wurx IF-fed baseband chain, sig - base of a '0' window with the supply stepped or rippled between the samples
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ifamp.spice
.include ../spice/wurx_envdet.spice
.include ../spice/wurx_sh.spice
.include ../spice/wurx_slicer.spice

* An idle frame from reset, then the measured '0' window, as the stepif bench. The supply steps by
* dv with a 100 ns edge at tick 55, between the baseline (held at tick 52) and the signal sample
* (held at tick 64), or carries a sine of ripple peak at 1 MHz from the start at the given phase.
.param tick=100n
.param frame=10u
.param t40=0.2u
.param edge=200p
.param dv=0
.param ripple=0
.param phase=0

* SUPPLY AND BIAS
* The disturbance sources sit in series with the supply, so the chain, the buffers and the bias
* all see it.
vdd vdd_dc 0 {vdd}
vstep vdd_st vdd_dc pwl(0 0 'frame+t40+15*tick' 0 'frame+t40+16*tick' {dv})
vripple vdd vdd_st sin(0 {ripple} 1e6 0 0 {phase})
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* SEQUENCER OUTPUTS
vrst seq_rst_n 0 pwl(0 0 50n 0 '50n+edge' {vdd})
vfe seq_en_fe 0 pulse(0 {vdd} 't40' {edge} {edge} '25*tick-edge' {frame})
ved seq_en_ed 0 pulse(0 {vdd} 't40' {edge} {edge} '25*tick-edge' {frame})
vsb seq_smp_base 0 pulse(0 {vdd} 't40+2*tick' {edge} {edge} '10*tick-edge' {frame})
vr1 seq_rst_if1 0 pulse({vdd} 0 't40+12*tick' {edge} {edge} '13*tick-edge' {frame})
vr2 seq_rst_if2 0 pulse({vdd} 0 't40+13*tick' {edge} {edge} '12*tick-edge' {frame})
vr3 seq_rst_if3 0 pulse({vdd} 0 't40+14*tick' {edge} {edge} '11*tick-edge' {frame})
* smp_sig tracks with smp_base and again from tick 58, as two pulse sources in series.
vss_ seq_smp_sig sig_pre pulse(0 {vdd} 't40+18*tick' {edge} {edge} '6*tick-edge' {frame})
vsp_ sig_pre 0 pulse(0 {vdd} 't40+2*tick' {edge} {edge} '10*tick-edge' {frame})
vsl seq_clk_slice 0 pulse(0 {vdd} 't40+26*tick' {edge} {edge} '1*tick-edge' {frame})

* CONTROL BUFFERS AND WIRES
xb_rst seq_rst_n 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xb_fe seq_en_fe 0 0 vdd vdd en_fe sky130_fd_sc_hd__buf_2
xb_ed seq_en_ed 0 0 vdd vdd en_ed sky130_fd_sc_hd__buf_2
xb_r1 seq_rst_if1 0 0 vdd vdd rst_if1 sky130_fd_sc_hd__buf_2
xb_r2 seq_rst_if2 0 0 vdd vdd rst_if2 sky130_fd_sc_hd__buf_2
xb_r3 seq_rst_if3 0 0 vdd vdd rst_if3 sky130_fd_sc_hd__buf_2
xb_sb seq_smp_base 0 0 vdd vdd smp_base sky130_fd_sc_hd__buf_2
xb_ss seq_smp_sig 0 0 vdd vdd smp_sig sky130_fd_sc_hd__buf_2
xb_sl seq_clk_slice 0 0 vdd vdd clk_slice sky130_fd_sc_hd__buf_2
cw_rst rst_n 0 15f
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
* No IF: the window is a '0'. The mixer's outputs rest at 0.9 V behind its output resistance.
rsp if_bias if_sig 30k $ mixer output resistance
rsn if_bias if_ref 30k
vif if_bias 0 0.9

* CHAIN
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd 0 wurx_ifamp
xdet if_p if_n en_ed rst_n vbn det vdd 0 wurx_envdet
xsh det smp_base smp_sig base sig vdd 0 wurx_sh
xslicer sig base clk_slice q vdd 0 wurx_slicer

.control
set num_threads=1
save v(sig) v(base) v(q) v(vdd)
let t_window = 10.2u
let tick = 100n
let t_held = t_window + 25.9*tick
let t_decided = t_window + 26.95*tick
let t_stop = t_window + 27*tick
let wrong = 0

* CASES
* The quiet window first; every other case is read as its shift from it. Steps of both signs,
* then a 10 mV peak ripple at four phases.
set dvs = ( 0 20m -20m 0 0 0 0 )
set ripples = ( 0 0 0 10m 10m 10m 10m )
set phases = ( 0 0 0 0 90 180 270 )
set tags = ( quiet step_up step_down sine0 sine90 sine180 sine270 )
let quiet = 0
let step_worst = 0
let sine_worst = 0
let index = 0
foreach tag $tags
  let index = index + 1
  alterparam dv = $dvs[$&index]
  alterparam ripple = $ripples[$&index]
  alterparam phase = $phases[$&index]
  reset
  tran 1n $&t_stop 0 20n
  let held = 1
  let qend = 2
  let vdd_level = -1e3
  let diff = v(sig) - v(base)
  meas tran held find diff at=$&t_held
  meas tran qend find v(q) at=$&t_decided
  meas tran vdd_level find v(vdd) at=10n
  let diff_mv = 1000*held
  echo "diff_mv_$tag = $&diff_mv"
  if qend > vdd_level/2
    let wrong = wrong + 1
  end
  if index = 1
    let quiet = diff_mv
  else
    let shift = abs(diff_mv - quiet)
    echo "shift_mv_$tag = $&shift"
    if index < 4
      if shift > step_worst
        let step_worst = shift
      end
    else
      if shift > sine_worst
        let sine_worst = shift
      end
    end
  end
  destroy all
end

echo "step_shift_mv = $&step_worst"
echo "ripple_shift_mv = $&sine_worst"
echo "wrong_decisions = $&wrong"

shell python3 $ROOT/measure/cputime.py
.endc
.end
