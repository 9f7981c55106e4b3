* wurx bench models

* EMF of the 50 ohm port in volts peak, from the available power in dBm
.func emf_dbm(p) {20*sqrt(1e-3*pwr(10, p/10))}

* BAW resonator, modified Butterworth-Van Dyke
* Series resonance placed so that BAW and the mixer's divider peak at 400 MHz at tt.
.subckt wurx_baw a b params: fs=393.88e6
.param cm=47f
.param lm={1/(pwr(2*3.141592653589793*fs, 2)*cm)}
.param rm={2*3.141592653589793*fs*lm/1000}
relec a n1 1
lm n1 n2 {lm}
cm n2 n3 {cm}
rm n3 b {rm}
r0 n1 n4 1
c0 n4 b 0.89p
.ends wurx_baw

* 50 ohm port
.subckt wurx_port emf out
rport emf out 50
.ends wurx_port
