wurx IF-fed baseband chain, level carried by the detector from bit to bit, idle frame then 0110
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ifamp.spice
.include ../spice/wurx_envdet.spice
.include ../spice/wurx_sh.spice
.include ../spice/wurx_slicer.spice

* Differential IF amplitude, peak, that -55 dBm gives at the smallest mixer output (as the stepif bench).
.param amp=8.71m
.param fif=20e6

* Test mode holds en_fe, en_lo and en_ed high and the tester keys whole bits, at 15 dB more than -55 dBm.
.param test=0
.param boost='1 + 4.62*test'

* Tick 40 of frame 0 is placed 0.2 us after the start rather than 4 us, because nothing
* in the chain moves between the reset and the first window. Every later off-time is whole.
.param tick=100n
.param frame=10u
.param t40=0.2u
.param edge=200p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* SEQUENCER OUTPUTS
* Window ticks of the sequencer RTL: en_fe and en_ed 40 to 65, smp_base 42 to 52,
* rst_if 52, 53 and 54 to 65, smp_sig 42 to 52 and 58 to 64, clk_slice 66.
vrst seq_rst_n 0 pwl(0 0 50n 0 '50n+edge' {vdd})
vfe seq_en_fe 0 pulse({test*vdd} {vdd} 't40' {edge} {edge} '25*tick-edge' {frame})
ved seq_en_ed 0 pulse({test*vdd} {vdd} 't40' {edge} {edge} '25*tick-edge' {frame})
vsb seq_smp_base 0 pulse(0 {vdd} 't40+2*tick' {edge} {edge} '10*tick-edge' {frame})
vr1 seq_rst_if1 0 pulse({vdd} 0 't40+12*tick' {edge} {edge} '13*tick-edge' {frame})
vr2 seq_rst_if2 0 pulse({vdd} 0 't40+13*tick' {edge} {edge} '12*tick-edge' {frame})
vr3 seq_rst_if3 0 pulse({vdd} 0 't40+14*tick' {edge} {edge} '11*tick-edge' {frame})
* smp_sig tracks with smp_base and again from tick 58, as two pulse sources in series. In test mode
* it tracks from tick 30, so the level that its capacitor held settles before the baseline.
vss_ seq_smp_sig sig_pre pulse(0 {vdd} 't40+18*tick' {edge} {edge} '6*tick-edge' {frame})
vsp_ sig_pre 0 pulse(0 {vdd} 't40+(2-12*test)*tick' {edge} {edge} '(10+12*test)*tick-edge' {frame})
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
* The mixer gives IF only while the ring runs, so the IF is keyed from en_lo at tick 48 to the window's
* end at 65 in frames 2 and 3, the two '1' bits, and over both whole bits in test mode.
.param t48='t40+8*tick'
vkey key 0 pwl(0 0 '2*frame+t48' 0 '2*frame+t48+2n' 1 '2*frame+t40+25*tick' 1 '2*frame+t40+25*tick+2n' 0
+ '3*frame+t48' 0 '3*frame+t48+2n' 1 '3*frame+t40+25*tick' 1 '3*frame+t40+25*tick+2n' 0)
bsp sp_src 0 v = 0.9 + boost*amp/2*v(key)*sin(2*pi*fif*(time - t40))
bsn sn_src 0 v = 0.9 - boost*amp/2*v(key)*sin(2*pi*fif*(time - t40))
rsp sp_src if_sig 30k $ mixer output resistance
rsn sn_src if_ref 30k

* CHAIN
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd 0 wurx_ifamp
xdet if_p if_n en_ed rst_n vbn det vdd 0 wurx_envdet
xsh det smp_base smp_sig base sig vdd 0 wurx_sh
xslicer sig base clk_slice q vdd 0 wurx_slicer

.control
set num_threads=1
save v(sig) v(base) v(q) v(det) v(vdd)
let t40 = 0.2u
let tick = 100n
let frame = 10u
let t_stop = 4*frame + t40 + 27*tick

* FINE STEP UNDER THE IF
* The key is rebuilt with a corner every 2 ns while the IF is on. Each corner is a breakpoint, which
* holds the step under about 1 ns there, while it grows to 20 ns elsewhere. Against a fixed 1 ns step
* the frames agree within 0.05 mV and 0.1%, at less than half the CPU time.
let spacing = 2n
let test = @vfe[pulse][0]/@vfe[pulse][1]
* In test mode one span covers both whole bits.
let spans = 2 - test
let points = floor((17 + 183*test)*tick/spacing)
let key = 0*vector(2 + 2*spans*(points + 2))
let k = 2
let n = 2
while n < 2 + spans
  let start = n*frame + t40 + (8 - 48*test)*tick
  let key[k] = start
  let k = k + 2
  let i = 1
  while i <= points
    let key[k] = start + i*spacing
    let key[k + 1] = 1
    let k = k + 2
    let i = i + 1
  end
  let key[k] = start + points*spacing + 2n
  let k = k + 2
  let n = n + 1
end
alter @vkey[pwl] = key
tran 1n $&t_stop 0 20n

* FRAMES
* Frame 0 follows the reset and only sets the hold capacitors, frames 1 to 4 carry 0110.
let diff = v(sig) - v(base)
let held = 0*vector(5)
let decided = 0*vector(5)
let sent = 0*vector(5)
let sent[2] = 1
let sent[3] = 1
let failed = 0
let vdd_level = -1
meas tran vdd_level find v(vdd) at=10n
if vdd_level < 0
  let failed = failed + 1
end
let n = 0
while n < 5
  let t_held = n*frame + t40 + 25.9*tick
  let t_decided = n*frame + t40 + 26.95*tick
  let level = 1e3
  let qend = -1
  meas tran level find diff at=$&t_held
  meas tran qend find v(q) at=$&t_decided
  if level = 1e3
    let failed = failed + 1
  end
  if qend = -1
    let failed = failed + 1
  end
  let held[n] = 1000*level
  if qend > vdd_level/2
    let decided[n] = 1
  end
  let mv = held[n]
  echo "sig_base_mv_$&n = $&mv"
  let n = n + 1
end
let wrong = 0
let n = 1
while n < 5
  if decided[n] <> sent[n]
    let wrong = wrong + 1
  end
  let n = n + 1
end

* QUIESCENT LEVEL AND RESET CHARGE
* The detector is emptied once a bit from its quiescent level, and the followers refill it from vdd.
let quiescent = -1
let t_quiescent = frame + t40 + 17.9*tick
meas tran quiescent find v(det) at=$&t_quiescent
if quiescent < 0
  let failed = failed + 1
end
let reset_uw = 1e6*15p*quiescent*vdd_level/frame
let quiescent_mv = 1000*quiescent

let idle_mv = held[1]
let zero_after_mv = held[4]
let second_ratio = held[3]/held[2]
echo "failed_measures = $&failed"
if failed = 0
  echo "idle_mv = $&idle_mv"
  echo "zero_after_mv = $&zero_after_mv"
  echo "second_ratio = $&second_ratio"
  echo "wrong_decisions = $&wrong"
  echo "quiescent_mv = $&quiescent_mv"
  echo "reset_power_uw = $&reset_uw"
end

shell python3 $ROOT/measure/cputime.py
.endc
.end
