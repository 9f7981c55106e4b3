wurx_ring start-up from en at the tt design code
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ring.spice
.include ../spice/wurx_mixer.spice

.param code=9
.param t_on=20n

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* CONTROLS
ven en_src 0 pwl(0 0 {t_on} 0 {t_on+150p} {vdd})
ren en_src en 200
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
xmix rf_in lo en vbn if_sig if_ref vdd 0 wurx_mixer
crf rf_in 0 1p
rrf rf_in 0 100meg ; DC path for the operating point
cw_lo lo 0 5f ; wire from ring to the two mixer LO gates

.control
set num_threads=1
save v(lo) v(en) v(vdd) i(vsup) i(vmeter)
tran 5p 150n

* The first full-swing cycle ends at the first fall of lo below 10% of vdd that follows a rise above 90%.
let t_en = -1
let t_high = -1
let t_low = -1
let v_mid = 0.5*v(vdd)[0]
let v_high = 0.9*v(vdd)[0]
let v_low = 0.1*v(vdd)[0]
meas tran t_en when v(en)=$&v_mid rise=1
meas tran t_high when v(lo)=$&v_high rise=1 td=$&t_en
meas tran t_low when v(lo)=$&v_low fall=1 td=$&t_high
let lo_start_ns = -1
if t_en > 0
  if t_high > t_en
    if t_low > t_high
      let lo_start_ns = (t_low - t_en)*1e9
    end
  end
end
echo "lo_start_ns = $&lo_start_ns"

* SUPPLY CURRENT
* i_ring is the ring alone, i_total adds the reference and the mixer.
let t_off_end = t_en - 2n
let i_ring_off = 1
let i_ring_on = 1
let i_total_off = -1
let i_total_on = -1
meas tran i_ring_off avg i(vmeter) from=5n to=$&t_off_end
meas tran i_ring_on avg i(vmeter) from=100n to=150n
meas tran i_total_off avg i(vsup) from=5n to=$&t_off_end
meas tran i_total_on avg i(vsup) from=100n to=150n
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
