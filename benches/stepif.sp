wurx IF-fed baseband chain, detector step and pedestal
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ifamp.spice
.include ../spice/wurx_envdet.spice
.include ../spice/wurx_sh.spice
.include ../spice/wurx_slicer.spice

.param amp=6m
.param fif=20e6
.param phase=0
* start and stop of the keyed IF in the '1' bit (ticks 30 and 66 of bit 2)
.param ton=23u
.param toff=26.6u
.param phoff='phase + 360*fif*(toff-ton) + 180'

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* SEQUENCE
* Ticks of 100 ns, bits of 10 us. smp_sig falls on the same edge as en_fe and en_ed.
vrstn rst_n 0 pwl(0 0 1u 0 1.0002u {vdd})
vfe en_fe 0 pulse(0 {vdd} 4.0u 200p 200p 2.5u 10u)
ved en_ed 0 pulse(0 {vdd} 4.2u 200p 200p 2.3u 10u)
vsb smp_base 0 pulse(0 {vdd} 4.2u 200p 200p 1.0u 10u)
vss_ smp_sig 0 pulse(0 {vdd} 5.8u 200p 200p 0.7u 10u)
vr1 rst_if1 0 pulse({vdd} 0 5.2u 200p 200p 1.3u 10u)
vr2 rst_if2 0 pulse({vdd} 0 5.3u 200p 200p 1.2u 10u)
vr3 rst_if3 0 pulse({vdd} 0 5.4u 200p 200p 1.1u 10u)
vck clk_slice 0 pulse(0 {vdd} 6.6u 200p 200p 0.1u 10u)

* IF SOURCE
* The second sine of each side starts in antiphase at toff and cancels the first.
vcm ifcm 0 0.9
va1 a1 ifcm sin(0 {amp/2} {fif} {ton} 0 {phase})
va2 sp a1 sin(0 {amp/2} {fif} {toff} 0 {phoff})
vb1 b1 ifcm sin(0 {-amp/2} {fif} {ton} 0 {phase})
vb2 sn b1 sin(0 {-amp/2} {fif} {toff} 0 {phoff})
rsp sp if_sig 30k
rsn sn if_ref 30k

* CHAIN
xifamp if_sig if_ref en_fe rst_if1 rst_if2 rst_if3 vbn ifo_p ifo_n vdd 0 wurx_ifamp
xdet ifo_p ifo_n en_ed rst_n vbn det vdd 0 wurx_envdet
xsh det smp_base smp_sig base sig vdd 0 wurx_sh
xslicer sig base clk_slice q vdd 0 wurx_slicer

.control
set num_threads=1
save v(sig) v(base) v(q) v(det) i(vdd)
set freqs = ( 1e6 20e6 40e6 )
set phases = ( 0 90 180 270 )
set stepmin = 1000
set pedmax = -1000
let cases = 0
foreach f $freqs
  foreach ph $phases
    alterparam fif = $f
    alterparam phase = $ph
    reset
    tran 1n 38u 0 1n
    let diff = v(sig) - v(base)
    meas tran one find diff at=26.59u
    meas tran zero find diff at=36.59u
    meas tran q_one find v(q) at=27.7u
    meas tran q_zero find v(q) at=37.7u
    let one_mv = one * 1000
    let zero_mv = zero * 1000
    echo "case fif=$f phase=$ph step_mv = $&one_mv pedestal_mv = $&zero_mv q_one = $&q_one q_zero = $&q_zero"
    if one_mv < $stepmin
      set stepmin = "$&one_mv"
    end
    if zero_mv > $pedmax
      set pedmax = "$&zero_mv"
    end
    if cases = 0
      meas tran iwin avg i(vdd) from=24.3u to=26.4u
      meas tran ioff avg i(vdd) from=27u to=29.9u
      let iwin_ua = -iwin * 1e6
      let ioff_ua = -ioff * 1e6
      echo "supply_ua_window = $&iwin_ua"
      echo "supply_ua_idle = $&ioff_ua"
    end
    let cases = cases + 1
    destroy all
  end
end
echo "step_min_mv = $stepmin"
echo "pedestal_max_mv = $pedmax"
rusage totalcputime
.endc
.end
