wurx_slicer decision time at Vth + 5 mV, common mode 0.55 V
.include ../spice/wurx_slicer.spice

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 50n 200p 200p 100n 200n)
rclk clk_src clk 100

* INPUTS
* The first clock sees a large negative difference, so q starts every run at 0.
vcm cm 0 0.55
vd sig_dc cm 0
vpre sig_src sig_dc pwl(0 -0.15 150n -0.15 151n 0)
rsig sig_src sig 1k
csig sig 0 1p
rbase cm base 1k
cbase base 0 1p

xslicer sig base clk q vdd 0 wurx_slicer

.control
set num_threads=1
save v(q) v(clk) v(vdd)

* THRESHOLD SEARCH
set low = -0.01
set high = 0.04
repeat 9
  let mid = ($low + $high) / 2
  set midv = "$&mid"
  alter vd dc = $midv
  tran 0.1n 320n
  let qend = -1
  let vddv = 0
  meas tran qend find v(q) at=315n
  meas tran vddv find v(vdd) at=10n
  if vddv < 1
    echo "error: supply not measured"
    quit 1
  end
  if qend > vddv / 2
    set high = "$midv"
  else
    set low = "$midv"
  end
end
let vth = ($low + $high) / 2
let vthmv = vth * 1000
echo "vth_mv = $&vthmv"

* DECISION TIME
let over = vth + 0.005
set overv = "$&over"
alter vd dc = $overv
tran 0.1n 320n
let vddv = 0
meas tran vddv find v(vdd) at=10n
let half = vddv / 2
set halfv = "$&half"
let tdec = 1
meas tran tdec trig v(clk) val=$halfv rise=2 targ v(q) val=$halfv rise=1 td=200n
let tdecns = tdec * 1e9
echo "decide_ns = $&tdecns"
shell python3 $ROOT/measure/cputime.py
.endc
.end
