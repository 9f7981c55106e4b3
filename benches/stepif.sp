wurx IF-fed baseband chain, smallest detector step at -55 dBm and no-input pedestal
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ifamp.spice
.include ../spice/wurx_envdet.spice
.include ../spice/wurx_sh.spice
.include ../spice/wurx_slicer.spice

* Differential IF amplitude, peak. The noise bench gives 20.0, 17.4 and 15.5 mV at the mixer
* output for -50 dBm at tt, ss_cold and ff_hot, so -55 dBm takes the smallest less 5 dB.
.param amp=8.71m
.param fif=20e6
.param phase=0

* An idle frame from reset, then the measured frame. Tick 40 of the idle frame is placed 0.2 us
* after the start rather than 4 us, because nothing in the chain moves between the reset and the
* first window. The idle window leaves the hold capacitors where a previous bit would.
.param tick=100n
.param frame=10u
.param t40=0.2u
.param edge=200p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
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
* The mixer gives IF only while the ring runs, from en_lo at tick 48 to the window's end at 65, so
* the IF is keyed to that span of the measured window.
.param t48='t40+8*tick'
vkey key 0 pwl(0 0 'frame+t48' 0 'frame+t48+2n' 1 'frame+t40+25*tick' 1 'frame+t40+25*tick+2n' 0)
bsp sp_src 0 v = 0.9 + amp/2*v(key)*sin(2*pi*fif*(time - frame - t48) + pi*phase/180)
bsn sn_src 0 v = 0.9 - amp/2*v(key)*sin(2*pi*fif*(time - frame - t48) + pi*phase/180)
rsp sp_src if_sig 30k $ mixer output resistance
rsn sn_src if_ref 30k

* CHAIN
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn if_p if_n vdd 0 wurx_ifamp
xdet if_p if_n en_ed rst_n vbn det vdd 0 wurx_envdet
xsh det smp_base smp_sig base sig vdd 0 wurx_sh
xslicer sig base clk_slice q vdd 0 wurx_slicer

.control
set num_threads=1
save v(sig) v(base) v(q)
let t_window = 10.2u
let tick = 100n
let t_lo = t_window + 8*tick
let t_held = t_window + 25.9*tick
let t_decided = t_window + 26.95*tick
let t_stop = t_window + 27*tick

* FINE STEP UNDER THE IF
* The key is rebuilt with a corner every 2 ns while the IF is on. Each corner is a breakpoint, which
* holds the step under about 1 ns there, while it grows to 20 ns elsewhere. Against a fixed 1 ns step
* the step at 40 MHz agrees within 0.2%.
let spacing = 2n
let points = floor(17*tick/spacing)
let key = 0*vector(2*points + 6)
let key[2] = t_lo
let k = 4
let i = 1
while i <= points
  let key[k] = t_lo + i*spacing
  let key[k + 1] = 1
  let k = k + 2
  let i = i + 1
end
let key[k] = t_lo + points*spacing + 2n
set stepmin = 1000
set wrong = 0

* IF CASES
set freqs = ( 1e6 20e6 40e6 )
set tags = ( f1_p f20_p f40_p )
set phases = ( 0 90 180 270 )
let index = 0
foreach f $freqs
  let index = index + 1
  set tag = $tags[$&index]
  foreach ph $phases
    alterparam amp = 8.71m
    alterparam fif = $f
    alterparam phase = $ph
    reset
    alter @vkey[pwl] = key
    tran 1n $&t_stop 0 20n
    let held = -1
    let qend = -1
    let vdd_level = 1e3
    let diff = v(sig) - v(base)
    meas tran held find diff at=$&t_held
    meas tran qend find v(q) at=$&t_decided
    meas tran vdd_level find v(vdd) at=10n
    let step_mv = 1000*held
    let right = 0
    if qend > vdd_level/2
      let right = 1
    end
    echo "step_mv_$tag$ph = $&step_mv"
    echo "decided_one_$tag$ph = $&right"
    if step_mv < $stepmin
      set stepmin = "$&step_mv"
    end
    if right = 0
      let count = $wrong + 1
      set wrong = "$&count"
    end
    destroy all
  end
end

* NO INPUT
alterparam amp = 0
alterparam fif = 20e6
alterparam phase = 0
reset
alter @vkey[pwl] = key
tran 1n $&t_stop 0 20n
let held = 1
let qend = 2
let vdd_level = -1e3
let diff = v(sig) - v(base)
meas tran held find diff at=$&t_held
meas tran qend find v(q) at=$&t_decided
meas tran vdd_level find v(vdd) at=10n
let pedestal_mv = 1000*held
let right = 0
if qend < vdd_level/2
  let right = 1
end
echo "pedestal_mv = $&pedestal_mv"
echo "decided_zero = $&right"
if right = 0
  let count = $wrong + 1
  set wrong = "$&count"
end

echo "step_min_mv = $stepmin"
echo "pedestal_max_mv = $&pedestal_mv"
echo "wrong_decisions = $wrong"

shell python3 $ROOT/measure/cputime.py
.endc
.end
