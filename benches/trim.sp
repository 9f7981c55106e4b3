wurx_ring trim sweep over all 32 codes with the mixer as LO load
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ring.spice
.include ../spice/wurx_mixer.spice

.param b4=0 b3=0 b2=0 b1=0 b0=0
.param t_on=1n

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* CONTROLS
ven en_src 0 pwl(0 0 {t_on} 0 {t_on+150p} {vdd})
ren en_src en 200
vt4 t4_src 0 {b4*vdd}
vt3 t3_src 0 {b3*vdd}
vt2 t2_src 0 {b2*vdd}
vt1 t1_src 0 {b1*vdd}
vt0 t0_src 0 {b0*vdd}
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* RING AND MIXER LOAD
xring en trim4 trim3 trim2 trim1 trim0 vbn lo vdd 0 wurx_ring
xmix rf_in lo en vbn if_sig if_ref vdd 0 wurx_mixer
crf rf_in 0 1p
rrf rf_in 0 100meg ; DC path for the operating point
cw_lo lo 0 5f ; wire from ring to the two mixer LO gates

.control
set num_threads=1
save v(lo) v(vdd)

* Measure after 60 ns so the starving bias has settled, over 8 cycles.
set in_band = 0
set lo_min = 1e6
set lo_max = 0
set step_max = 0
set swing_min = 1e6
set if_best = 1e6
set code_best = -1
set lo_best = 0
set f_prev = -1

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let bit4 = floor(c/16)
  let bit3 = floor(c/8) - 2*floor(c/16)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 5p 100n 55n

  * FRESH RESULTS FOR EVERY CODE
  let t1 = -1
  let t2 = -1
  let lo_hi = 0
  let lo_lo = 0
  let vmid = 0.5*v(vdd)[0]
  meas tran t1 when v(lo)=$&vmid rise=1 td=60n
  meas tran t2 when v(lo)=$&vmid rise=9 td=60n

  let f_mhz = 0
  let swing = 0
  if t1 > 0
    if t2 > t1
      let f_mhz = 8/(t2 - t1)/1e6
      meas tran lo_hi max v(lo) from=$&t1 to=$&t2
      meas tran lo_lo min v(lo) from=$&t1 to=$&t2
      let swing = lo_hi - lo_lo
    end
  end
  echo "code $code lo_mhz = $&f_mhz swing_v = $&swing"

  * RUNNING FIGURES
  if f_mhz >= 360
    if f_mhz < 399
      let in_band = $in_band + 1
      set in_band = $&in_band
    end
  end
  if f_mhz > 401
    if f_mhz <= 440
      let in_band = $in_band + 1
      set in_band = $&in_band
    end
  end
  if f_mhz < $lo_min
    set lo_min = $&f_mhz
  end
  if f_mhz > $lo_max
    set lo_max = $&f_mhz
  end
  if swing < $swing_min
    set swing_min = $&swing
  end
  if $f_prev >= 0
    let step = abs(f_mhz - $f_prev)
    if step > $step_max
      set step_max = $&step
    end
  end
  set f_prev = $&f_mhz
  let if_error = abs(abs(f_mhz - 400) - 20)
  if swing > 0.9*v(vdd)[0]
    if if_error < $if_best
      set if_best = $&if_error
      set code_best = $code
      set lo_best = $&f_mhz
    end
  end
  destroy all
end

echo "codes_in_band = $in_band"
echo "lo_min_mhz = $lo_min"
echo "lo_max_mhz = $lo_max"
echo "step_max_mhz = $step_max"
echo "swing_min_v = $swing_min"
echo "code_if20 = $code_best"
echo "lo_mhz = $lo_best"
rusage totalcputime
.endc
.end
