wurx_sh held difference after both halves sample the same level
.include ../spice/wurx_sh.spice

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in_src 0 0.55
rin in_src in 10k

* SAMPLE CLOCKS
* Ticks of 100 ns as in the frame: smp_base over ticks 42 to 52, smp_sig over 58 to 64,
* and the slicer reads at tick 66.
vsb smp_base 0 pwl(0 0 0.4u 0 0.4002u {vdd} 1.4u {vdd} 1.4002u 0)
vss_ smp_sig 0 pwl(0 0 2.0u 0 2.0002u {vdd} 2.6u {vdd} 2.6002u 0)

xsh in smp_base smp_sig base sig vdd 0 wurx_sh

.control
set num_threads=1
save v(base) v(sig) v(in)
tran 1n 2.8u
let vbase = -1
let vsig = 1
let vhold = -1
meas tran vbase find v(base) at=2.8u
meas tran vsig find v(sig) at=2.8u
meas tran vhold find v(base) at=1.5u
if vbase < 0
  echo "error: base not measured"
  quit 1
end
let diff = abs(vsig - vbase) * 1000
let droop = abs(vbase - vhold) * 1000
let pedestal = abs(vbase - 0.55) * 1000
echo "diff_err_mv = $&diff"
echo "base_droop_mv = $&droop"
echo "base_error_mv = $&pedestal"
shell python3 $ROOT/measure/cputime.py
.endc
.end
