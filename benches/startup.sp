wurx_ring start-up and settling from en at the tt design code
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ring.spice
.include ../spice/wurx_mixer.spice

.param code=9
.param t_fe=20n
.param t_lo={t_fe+800n}
.param t_stop={t_lo+1.42u}
.csparam t_stop={t_stop}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* ENABLES THROUGH THE KIT BUFFERS
* en_fe rises at tick 40 and en_lo at tick 48, so vbn has settled from the mixer's kick when the ring starts.
vfe fe_src 0 pwl(0 0 {t_fe} 0 {t_fe+150p} {vdd})
rfe fe_src fe_in 100
xb_fe fe_in 0 0 vdd vdd en_fe sky130_fd_sc_hd__buf_2
cw_fe en_fe 0 30f
vlo lo_src 0 pwl(0 0 {t_lo} 0 {t_lo+150p} {vdd})
rlo lo_src lo_in 100
xb_lo lo_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
cw_en en 0 30f

* TRIM PINS
vt4 t4_src 0 {floor(code/16)*vdd}
vt3 t3_src 0 {(floor(code/8)-2*floor(code/16))*vdd}
vt2 t2_src 0 {(floor(code/4)-2*floor(code/8))*vdd}
vt1 t1_src 0 {(floor(code/2)-2*floor(code/4))*vdd}
vt0 t0_src 0 {(code-2*floor(code/2))*vdd}
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* RING AND MIXER LOAD
vmeter vdd vdd_ring 0
xring en trim4 trim3 trim2 trim1 trim0 vbn lo vdd_ring 0 wurx_ring
xmix rf_in lo en_fe vbn if_sig if_ref vdd 0 wurx_mixer
crf rf_in 0 1p
rrf rf_in 0 100meg ; DC path for the operating point
cw_lo lo 0 5f ; wire from ring to the two mixer LO gates

.control
set num_threads=1
save v(lo) v(en) v(en_fe) v(vdd) i(vsup) i(vmeter)
* A 40 ps step reads the settled LO within 0.1% of a 20 ps one.
tran 20p $&t_stop 0 40p

let v_mid = 0.5*v(vdd)[0]
let v_high = 0.9*v(vdd)[0]
let v_low = 0.1*v(vdd)[0]
let t_fe = -1
let t_en = -1
meas tran t_fe when v(en_fe)=$&v_mid rise=1
meas tran t_en when v(en)=$&v_mid rise=1

* FIRST FULL-SWING CYCLE
* It ends at the first fall of lo below 10% of vdd that follows a rise above 90%.
let t_high = -1
let t_low = -1
meas tran t_high when v(lo)=$&v_high rise=1 td=$&t_en
meas tran t_low when v(lo)=$&v_low fall=1 td=$&t_high
let lo_start_ns = 1e4
if t_en > 0
  if t_high > t_en
    if t_low > t_high
      let lo_start_ns = (t_low - t_en)*1e9
    end
  end
end
echo "lo_start_ns = $&lo_start_ns"

* SETTLED PERIOD
* Read over the last 1 us of the run, from 400 ns after en, beyond the settling time allowed.
let t_settled = t_en + 400n
let t_first = -1
let t_second = -1
let t_last = -1
meas tran t_first when v(lo)=$&v_mid rise=1 td=$&t_settled
meas tran t_second when v(lo)=$&v_mid rise=2 td=$&t_settled
meas tran t_last when v(lo)=$&v_mid rise=last
let period = -1
if t_en > 0
  if t_second > t_first
    if t_last - t_first >= 1u
      let cycles = floor((t_last - t_first)/(t_second - t_first) + 0.5)
      let period = (t_last - t_first)/cycles
    end
  end
end
let lo_settled_mhz = 0
if period > 0
  let lo_settled_mhz = 1e-6/period
end
echo "lo_settled_mhz = $&lo_settled_mhz"

* SETTLING
* Every period from en on is compared with the settled one, and lo_settle_ns ends with the last period
* that is more than 1% away. The loop stops at the last rise, or after 2000 cycles.
let lo_settle_ns = 1e4
let spread = 1
if period > 0
  let spread = 0
  let t_rise = -1
  meas tran t_rise when v(lo)=$&v_mid rise=1 td=$&t_en
  let t_out = t_rise
  let rise = 1
  let more = 1
  while more > 0
    let rise = rise + 1
    let t_next = -1
    meas tran t_next when v(lo)=$&v_mid rise=$&rise td=$&t_en
    if t_next > t_rise
      if abs(t_next - t_rise - period) > 0.01*period
        let t_out = t_next
      end
      if t_rise >= t_first
        let spread = max(spread, abs(t_next - t_rise - period)/period)
      end
      let t_rise = t_next
    else
      let more = 0
      let t_out = -1
    end
    if t_rise >= t_last
      let more = 0
    end
    if rise > 2000
      let more = 0
      let t_out = -1
    end
  end
  if t_out > t_en
    let lo_settle_ns = (t_out - t_en)*1e9
  end
end
echo "lo_settle_ns = $&lo_settle_ns"

* Largest departure of one period from the settled period within the settled span, a check on the step
let lo_period_spread_pct = 100*spread
echo "lo_period_spread_pct = $&lo_period_spread_pct"

* SUPPLY CURRENT
* i_ring is the ring alone, i_total adds the reference and the mixer. Off is before en_fe, on is the
* settled span.
let i_ring_off = 1
let i_ring_on = 1
let i_total_off = -1
let i_total_on = -1
let t_off_end = t_fe - 2n
meas tran i_ring_off avg i(vmeter) from=5n to=$&t_off_end
meas tran i_ring_on avg i(vmeter) from=$&t_first to=$&t_last
meas tran i_total_off avg i(vsup) from=5n to=$&t_off_end
meas tran i_total_on avg i(vsup) from=$&t_first to=$&t_last
let i_ring_off_ua = i_ring_off*1e6
let i_ring_on_ua = i_ring_on*1e6
let i_total_off_ua = -i_total_off*1e6
let i_total_on_ua = -i_total_on*1e6
echo "i_ring_off_ua = $&i_ring_off_ua"
echo "i_ring_on_ua = $&i_ring_on_ua"
echo "i_total_off_ua = $&i_total_off_ua"
echo "i_total_on_ua = $&i_total_on_ua"
shell python3 $ROOT/measure/cputime.py
.endc
.end
