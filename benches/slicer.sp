wurx_slicer threshold and decision time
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
set tags = ( cm010 cm035 cm045 cm055 cm065 cm075 cm085 )
set levels = ( 0.10 0.35 0.45 0.55 0.65 0.75 0.85 )
set vthmin = 1000
set vthmax = -1
set tdecmax = 0
let idx = 0
foreach cmv $levels
  let idx = idx + 1
  alter vcm dc = $cmv
  set low = -0.01
  set high = 0.06
  repeat 10
    let mid = ($low + $high) / 2
    set midv = "$&mid"
    alter vd dc = $midv
    tran 0.1n 320n
    let qend = -10
    let vddv = -1
    meas tran qend find v(q) at=315n
    meas tran vddv find v(vdd) at=10n
    if qend < -5 | vddv <= 0
      echo "slicer_run_failed = 1"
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
  set tag = $tags[$&idx]
  echo "vth_mv_$tag = $&vthmv"

  * The 0.10 and 0.85 V levels bracket the detector's level at ss_cold and ff_hot alone, so they
  * have rows of their own.
  if idx > 1 & idx < 7
    if vthmv < $vthmin
      set vthmin = "$&vthmv"
    end
    if vthmv > $vthmax
      set vthmax = "$&vthmv"
    end
  end

  * decision time at 5 mV above threshold
  let over = vth + 0.005
  set overv = "$&over"
  alter vd dc = $overv
  tran 0.1n 320n
  let vddv = -1
  meas tran vddv find v(vdd) at=10n
  let half = vddv / 2
  set halfv = "$&half"
  let tdec = -1
  meas tran tdec trig v(clk) val=$halfv rise=2 targ v(q) val=$halfv rise=1 td=200n

  * A slicer that never decides reads as 1000 ns.
  let tdecns = 1000
  if tdec > 0
    let tdecns = tdec * 1e9
  end
  echo "decide_ns_$tag = $&tdecns"
  if idx < 7 & tdecns > $tdecmax
    set tdecmax = "$&tdecns"
  end
end
echo "vth_min_mv = $vthmin"
echo "vth_max_mv = $vthmax"
echo "decide_ns_max = $tdecmax"
shell python3 $ROOT/measure/cputime.py
.endc
.end
