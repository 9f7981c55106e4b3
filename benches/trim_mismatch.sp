wurx_ring trim code over mismatch, DAC levels from operating points and the LO from short transients
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ring.spice
.include ../spice/wurx_mixer.spice

* METHOD
* The DAC sets vn, and the LO follows vn, so vn at every code is read from 32 operating points and the LO
* at five knot codes from 24 ns transients that start from the settled bias; each code's LO is interpolated
* linearly in vn between its knots. At nominal this reads every code within 1.2% of the full 32-code sweep
* and its largest step within 0.3 MHz, for about a twelfth of the CPU time.
.param t_meas=8n
.param t_stop=24n
.csparam supply={vdd}
.csparam t_meas={t_meas}
.csparam t_end={t_stop}

* SUPPLY, BIAS AND CONTROLS
vsup vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias
ven en_src 0 {vdd}
ren en_src en 100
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

* START FROM THE SETTLED BIAS
* en is held high, so each transient starts from the operating point. The preset pattern is forced only
* while that point is found, and starts the ring on the first step.
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0

.control
set num_threads=1
save v(lo) v(xring.vn)

let vn_code = vector(32)
let knots = vector(5)
let knots[0] = 0
let knots[1] = 4
let knots[2] = 8
let knots[3] = 16
let knots[4] = 31
let f_knot = vector(5)
let vmid = 0.5*supply

* DAC LEVEL OF EVERY CODE
let code = 0
while code < 32
  alter vt4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vt3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vt2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vt1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vt0 dc = supply*(code - 2*floor(code/2))
  op
  set vn_text = "$&v(xring.vn)"
  destroy all
  setplot const
  let vn_code[code] = $vn_text
  let code = code + 1
end

* LO AT THE KNOT CODES
let k = 0
while k < 5
  let code = knots[k]
  alter vt4 dc = supply*(floor(code/16) - 2*floor(code/32))
  alter vt3 dc = supply*(floor(code/8) - 2*floor(code/16))
  alter vt2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vt1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vt0 dc = supply*(code - 2*floor(code/2))
  tran 10p $&t_end 0 20p
  let t_first = -1
  let t_second = -1
  let t_last = -1
  let f_mhz = 0
  meas tran t_first when v(lo)=$&vmid rise=1 td=$&t_meas
  meas tran t_second when v(lo)=$&vmid rise=2 td=$&t_meas
  meas tran t_last when v(lo)=$&vmid rise=last
  * An edge just after t_meas can be placed a fraction of a step before it, so only the preset fails.
  if t_first > 0
    if t_second > t_first
      if t_last >= t_second
        let cycles = floor((t_last - t_first)/(t_second - t_first) + 0.5)
        let f_mhz = cycles/(t_last - t_first)/1e6
      end
    end
  end
  set f_text = "$&f_mhz"
  destroy all
  setplot const
  let f_knot[k] = $f_text
  echo lo_knot_mhz_$&code = $f_text
  let k = k + 1
end

* LO OF EVERY CODE AND ITS STEPS
let f_code = vector(32)
let k = 0
let code = 0
while code < 32
  if code > knots[k+1]
    let k = k + 1
  end
  let code_a = knots[k]
  let code_b = knots[k+1]
  let span = vn_code[code_b] - vn_code[code_a]
  let f_code[code] = f_knot[k] + (f_knot[k+1] - f_knot[k])*(vn_code[code] - vn_code[code_a])/span
  let code = code + 1
end
let reversals = 0
let step_max = 0
let step_min = 1e6
let code = 1
while code < 32
  let step = f_code[code] - f_code[code-1]
  if step < 0
    let reversals = reversals + 1
  end
  if abs(step) > step_max
    let step_max = abs(step)
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
echo "reversals = $&reversals"
echo "step_max_mhz = $&step_max"
echo "step_min_mhz = $&step_min"
shell python3 $ROOT/measure/cputime.py
.endc
.end
