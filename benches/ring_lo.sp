wurx_ring LO frequency and swing at code 16, alone
.include ../spice/wurx_bias.spice
.include ../spice/wurx_ring.spice

* The LO is read at its settled bias, with en high from the operating point on.
.param t_meas=16n
.param t_stop=28n
.csparam supply={vdd}
.csparam t_meas={t_meas}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
iref vdd ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* ENABLE AND CODE 16
ven en_src 0 {vdd}
ren en_src en 200
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* RING AND LOAD
* 15 fF stands for the mixer's two LO gates and the wire to them.
xring en trim4 trim3 trim2 trim1 trim0 vbn lo vdd 0 wurx_ring
cload lo 0 15f

* START AND STEP
* The ring starts on the first step from the preset, and the step is held to 25 ps from the start.
.ic v(xring.n1)=0 v(xring.n2)={vdd} v(xring.n3)=0

.control
set num_threads=1
save v(lo)
tran 20p 28n 0 25p

let vmid = 0.5*supply
let t_first = -1
let t_second = -1
let t_last = -1
let lo_high = 0
let lo_low = supply
meas tran t_first when v(lo)=$&vmid rise=1 td=$&t_meas
meas tran t_second when v(lo)=$&vmid rise=2 td=$&t_meas
meas tran t_last when v(lo)=$&vmid rise=last
meas tran lo_high max v(lo) from=$&t_meas to=28n
meas tran lo_low min v(lo) from=$&t_meas to=28n

* A ring that has stopped, or runs slower than two cycles in the window, reads 0 MHz.
let lo_mhz = 0
* An edge just after t_meas can be placed a fraction of a step before it, so only the preset fails.
if t_first > 0
  if t_second > t_first
    if t_last >= t_second
      let cycles = floor((t_last - t_first)/(t_second - t_first) + 0.5)
      let lo_mhz = cycles/(t_last - t_first)/1e6
    end
  end
end
let swing_v = lo_high - lo_low
echo "lo_mhz = $&lo_mhz"
echo "swing_v = $&swing_v"
shell python3 $ROOT/measure/cputime.py
.endc
.end
