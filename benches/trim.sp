wurx_ring trim sweep over all 32 codes with the mixer as LO load
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ring.spice
.include ../spice/wurx_mixer.spice

* TIMING
* The LO is read at its settled bias: en is high from the operating point on, and the ring starts on the
* first step from the preset below. Start-up from the en edge is the startup bench's.
* The 12 ns window holds two rising edges of any ring faster than 167 MHz; a slower one reads 0 MHz.
.param t_meas=16n
.param t_stop=28n
.csparam supply={vdd}
.csparam t_meas={t_meas}
.csparam t_end={t_stop}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* ENABLE THROUGH THE KIT BUFFER
ven en_src 0 {vdd}
ren en_src en_in 100
xb_fe en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
cw_fe en 0 30f

* TRIM PINS
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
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
cw_lo lo 0 10f ; wire from ring to the two mixer LO gates

* START AND STEP
* The preset holds only while the operating point is found, so every code starts at once. Left to start
* from its balanced point, the ring waits a code-dependent time, and at ss_cold the read drifted by up to
* 3 MHz from code to code. The step is held to 25 ps from the start, because a change of step halfway
* moves the starving bias again. Over codes 6 to 9 at ss_cold this reads within 0.05 MHz of a 1 us read.
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0

.control
set num_threads=1
save v(lo)

let vmid = 0.5*supply
let full_swing = 0.9*supply
let in_band = 0
let lo_360_385 = 0
let lo_min = 1e6
let lo_max = 0
let step_max = 0
let step_min = 1e6
let lo_first = 0
let swing_min = 1e6
let if_error_best = 1e6
let code_best = -1
let lo_best = 0
let f_prev = -1
let code = 0

while code < 32
  alter vt4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vt3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vt2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vt1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vt0 dc = supply*(code - 2*floor(code/2))
  tran 20p $&t_end 0 25p

  * FRESH RESULTS FOR EVERY CODE
  let t_first = -1
  let t_second = -1
  let t_last = -1
  let lo_high = 0
  let lo_low = supply
  let f_mhz = 0
  let swing = 0
  meas tran t_first when v(lo)=$&vmid rise=1 td=$&t_meas
  meas tran t_second when v(lo)=$&vmid rise=2 td=$&t_meas
  meas tran t_last when v(lo)=$&vmid rise=last
  * An edge just after t_meas can be placed a fraction of a step before it, so only the preset fails.
  if t_first > 0
    if t_second > t_first
      if t_last >= t_second
        let cycles = floor((t_last - t_first)/(t_second - t_first) + 0.5)
        let f_mhz = cycles/(t_last - t_first)/1e6
        meas tran lo_high max v(lo) from=$&t_first to=$&t_last
        meas tran lo_low min v(lo) from=$&t_first to=$&t_last
        let swing = lo_high - lo_low
      end
    end
  end
  set f_text = "$&f_mhz"
  set swing_text = "$&swing"
  destroy all
  setplot const
  let f_code = $f_text
  let swing_code = $swing_text

  if code < 10
    set label = "0$&code"
  else
    set label = "$&code"
  end
  echo lo_mhz_$label = $f_text
  echo swing_v_$label = $swing_text

  * RUNNING FIGURES
  let if_mhz = abs(f_code - 400)
  if if_mhz >= 1
    if if_mhz <= 40
      let in_band = in_band + 1
    end
  end
  if f_code >= 360
    if f_code <= 385
      let lo_360_385 = lo_360_385 + 1
    end
  end
  if f_code < lo_min
    let lo_min = f_code
  end
  if f_code > lo_max
    let lo_max = f_code
  end
  if swing_code < swing_min
    let swing_min = swing_code
  end
  if f_prev >= 0
    if abs(f_code - f_prev) > step_max
      let step_max = abs(f_code - f_prev)
    end
    if f_code - f_prev < step_min
      let step_min = f_code - f_prev
    end
  else
    let lo_first = f_code
  end
  let f_prev = f_code
  if swing_code > full_swing
    if abs(if_mhz - 20) < if_error_best
      let if_error_best = abs(if_mhz - 20)
      let code_best = code
      let lo_best = f_code
    end
  end
  let code = code + 1
end

echo "codes_in_band = $&in_band"
echo "codes_lo_360_385 = $&lo_360_385"
echo "lo_min_mhz = $&lo_min"
echo "lo_max_mhz = $&lo_max"
echo "step_max_mhz = $&step_max"

* SMALLEST STEP OVER THE MEAN STEP
* A reversed code gives a negative ratio, and a sweep that does not rise gives 0.
let step_mean = (f_prev - lo_first)/31
let step_ratio_min = 0
if step_mean > 0
  let step_ratio_min = step_min/step_mean
end
echo "step_ratio_min = $&step_ratio_min"
echo "swing_min_v = $&swing_min"
echo "code_if20 = $&code_best"
echo "lo_if20_mhz = $&lo_best"
shell python3 $ROOT/measure/cputime.py
.endc
.end
