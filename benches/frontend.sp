wurx front end: BAW, divider and mixer
.include models.spice
.include ../spice/wurx_bias.spice
.include ../spice/wurx_mixer.spice

.option sparse
.param pin_dbm=-50
.param vrf={emf_dbm(pin_dbm)}
.param tlo={1/380e6}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ibias 0 ibias 1u
xbias ibias vbn vdd 0 wurx_bias

* PORT AND BAW
vemf emf 0 dc 0 sin(0 {vrf} 400e6) ac 1
xport emf port wurx_port
xbaw port rf_in wurx_baw fs=393.88e6
* The BAW passes no DC, so the pin needs a leak to define the operating point.
rleak rf_in 0 1g

* LO AND ENABLE
* Both sources sit high at DC, which holds the LO device on for .ac and .noise.
vlo lo_src 0 dc {vdd} pulse(0 {vdd} 0 100p 100p {tlo/2-100p} {tlo})
rlo lo_src lo 100
ven en_src 0 dc {vdd} pulse(0 {vdd} 200n 200p 200p 10u 20u)
ren en_src en 100

* MIXER WITH IF AMPLIFIER INPUT LOAD
xmix rf_in lo en vbn if_sig if_ref vdd 0 wurx_mixer
cl_sig if_sig 0 40f  $ IF amplifier input, estimate
cl_ref if_ref 0 40f  $ IF amplifier input, estimate

.control
set num_threads=1
let pi = 3.141592653589793

* OPERATING POINT, EN AND LO HIGH
op
let idd_op_ua = -1e6*i(vsup)
print v(vbn) v(xmix.gbias) v(if_sig) v(if_ref) idd_op_ua

* BAW AND DIVIDER
ac lin 2001 390e6 410e6
let gain = mag(v(xmix.rf_gate))/0.5
let s11 = mag(2*v(port)-1)
meas ac baw_gain_db find vdb(xmix.rf_gate) at=400e6
let baw_gain_db = baw_gain_db + 6.0206
meas ac gain_max max gain
meas ac peak_lo when gain=gain_max*0.999 rise=1
meas ac peak_hi when gain=gain_max*0.999 fall=1
let peak_hz = (peak_lo + peak_hi)/2
meas ac s11_400 find s11 at=400e6
let s11_db = 20*log10(s11_400)
print baw_gain_db peak_hz s11_db
set baw_ac_db = "$&baw_gain_db"

* NOISE, LO DEVICE ON
noise v(if_sig,if_ref) vemf lin 3 10e6 30e6
setplot noise1
let if_noise_nv = onoise_spectrum[1]*1e9
print if_noise_nv

* CONVERSION
save v(if_sig) v(if_ref) v(xmix.rf_gate) v(emf) i(vsup)
tran 20p 2u 0 20p
linearize v(if_sig) v(if_ref) v(xmix.rf_gate) v(emf) i(vsup)
let ifd = v(if_sig) - v(if_ref)
let w_if = 2*pi*20e6
let w_rf = 2*pi*400e6
let ifs = ifd*sin(w_if*time)
let ifc = ifd*cos(w_if*time)
let rfs = v(xmix.rf_gate)*sin(w_rf*time)
let rfc = v(xmix.rf_gate)*cos(w_rf*time)
let emfs = v(emf)*sin(w_rf*time)
let emfc = v(emf)*cos(w_rf*time)
meas tran ifs_int integ ifs from=1.6u to=2u
meas tran ifc_int integ ifc from=1.6u to=2u
meas tran rfs_int integ rfs from=1.6u to=2u
meas tran rfc_int integ rfc from=1.6u to=2u
meas tran emfs_int integ emfs from=1.6u to=2u
meas tran emfc_int integ emfc from=1.6u to=2u
let if_amp_mv = 1e3*2/0.4u*sqrt(ifs_int^2 + ifc_int^2)
let rf_amp = 2/0.4u*sqrt(rfs_int^2 + rfc_int^2)
let conv_gain_db = 20*log10(1e-3*if_amp_mv/rf_amp)
let emf_amp = 2/0.4u*sqrt(emfs_int^2 + emfc_int^2)
let baw_tran_db = 20*log10(rf_amp/(emf_amp/2))
let baw_tran_error_db = baw_tran_db - $baw_ac_db
meas tran idd_off avg i(vsup) from=100n to=190n
meas tran idd_on avg i(vsup) from=1.6u to=2u
let idd_off_ua = -1e6*idd_off
let idd_on_ua = -1e6*idd_on
print if_amp_mv conv_gain_db baw_tran_db baw_tran_error_db idd_off_ua idd_on_ua
rusage totalcputime
.endc
.end
