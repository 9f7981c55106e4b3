wurx envelope detector alone, output step for a fixed 20 MHz differential input
.include ../spice/wurx_envdet.spice

* Differential input amplitude, peak, and the IF amplifier's output common mode at tt with no input
.param amp=100m
.param cm=0.94
.param fif=20e6

* The enable rises at 0.2 us. The input starts 12 ticks later, as the IF amplifier leaves its reset,
* and the baseline and signal samples are taken 10 and 22 ticks after the enable.
.param tick=100n
.param ten=0.2u
.param edge=200p

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd vbn 1u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode of the bias block

* CONTROLS
vrst rst_n 0 pwl(0 0 50n 0 '50n+edge' {vdd})
ven en 0 pwl(0 0 'ten' 0 'ten+edge' {vdd})

* INPUT
vkey key 0 pwl(0 0 'ten+12*tick' 0 'ten+12*tick+2n' 1)
bsp in_p 0 v = cm + amp/2*v(key)*sin(2*pi*fif*(time - ten))
bsn in_n 0 v = cm - amp/2*v(key)*sin(2*pi*fif*(time - ten))

xdet in_p in_n en rst_n vbn out vdd 0 wurx_envdet

.control
set num_threads=1
save v(out)
let ten = 0.2u
let tick = 100n
let t_base = ten + 10*tick
let t_sig = ten + 22*tick
let t_stop = ten + 23*tick
tran 1n $&t_stop 0 1n

let base = -1
let sig = -2
meas tran base find v(out) at=$&t_base
meas tran sig find v(out) at=$&t_sig
if base < 0
  echo "failed measure: base"
else
  if sig < 0
    echo "failed measure: sig"
  else
    let base_mv = 1000*base
    let step_mv = 1000*(sig - base)
    echo "base_mv = $&base_mv"
    echo "step_mv = $&step_mv"
  end
end

shell python3 $ROOT/measure/cputime.py
.endc
.end
