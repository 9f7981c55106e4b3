wurx_ring drift over temperature at the code chosen at 27 C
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
* As in the trim bench, every code starts at once from the preset, and the step is held to 25 ps from
* the start, so the code chosen at 27 C is the one the trim search takes.
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0

.control
set num_threads=1
save v(lo)

let vmid = 0.5*supply
let full_swing = 0.9*supply
let if_error_best = 1e6
let code_best = -1
let lo_best = 0
let lo_cold = 0
let lo_hot = 0
let swing_cold = 0
let swing_hot = 0

* Passes 0 to 31 sweep every code at 27 C, pass 32 runs the chosen code at 0 C and pass 33 at 70 C.
* option temp takes effect at the next tran, because every analysis evaluates the models at the circuit's temperature again.
let pass = 0
while pass < 34
  if pass = 0
    option temp=27
  end
  if pass = 32
    option temp=0
  end
  if pass = 33
    option temp=70
  end
  if pass < 32
    let code = pass
  else
    let code = code_best
  end
  if code >= 0
    alter vt4 dc = supply*(floor(code/16) - 2*floor(code/32))
    alter vt3 dc = supply*(floor(code/8) - 2*floor(code/16))
    alter vt2 dc = supply*(floor(code/4) - 2*floor(code/8))
    alter vt1 dc = supply*(floor(code/2) - 2*floor(code/4))
    alter vt0 dc = supply*(code - 2*floor(code/2))
    tran 20p $&t_end 0 25p

    * FRESH RESULTS FOR EVERY PASS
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

    * CODE CHOICE AT 27 C
    if pass < 32
      if swing_code > full_swing
        if abs(abs(f_code - 400) - 20) < if_error_best
          let if_error_best = abs(abs(f_code - 400) - 20)
          let code_best = code
          let lo_best = f_code
        end
      end
    end
    if pass = 32
      let lo_cold = f_code
      let swing_cold = swing_code
    end
    if pass = 33
      let lo_hot = f_code
      let swing_hot = swing_code
    end
  end
  let pass = pass + 1
end

* WORSE IF AT THE TEMPERATURE ENDS
* A code that stops or loses its swing at either end fails both rows.
let if_cold = abs(lo_cold - 400)
let if_hot = abs(lo_hot - 400)
let if_min = 0
let if_max = 400
if swing_cold > full_swing
  if swing_hot > full_swing
    let if_min = min(if_cold, if_hot)
    let if_max = max(if_cold, if_hot)
  end
end

echo "code_27c = $&code_best"
echo "lo_27c_mhz = $&lo_best"
echo "lo_0c_mhz = $&lo_cold"
echo "lo_70c_mhz = $&lo_hot"
echo "swing_0c_v = $&swing_cold"
echo "swing_70c_v = $&swing_hot"
echo "if_min_mhz = $&if_min"
echo "if_max_mhz = $&if_max"
shell python3 $ROOT/measure/cputime.py
.endc
.end
