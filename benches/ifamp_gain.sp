wurx_ifamp differential gain at 20 MHz from the mixer's source resistance
.include ../spice/wurx_ifamp.spice

* SUPPLY AND BIAS
* One mirror unit of the bias block's kind, fed 1 uA, gives vbn.
vdd vdd 0 {vdd}
ibias 0 vbn 1u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCE
* 30 kohm a side, about the mixer's output resistance, at 0.2 V below the supply
vsp sp 0 dc {vdd - 0.2} ac 0.5
vsn sn 0 dc {vdd - 0.2} ac 0.5 180
rsp sp in_p 30k
rsn sn in_n 30k

* CONTROLS
* Enabled, every reset released
ven en 0 {vdd}
vr rst 0 0

* LOAD
* About the detector's input, one follower gate a side
cout_p out_p 0 15f
cout_n out_n 0 15f

xifamp in_p in_n en rst rst rst vbn out_p out_n vdd 0 wurx_ifamp

.control
set num_threads=1
ac lin 1 20e6 20e6
let gain_db = db(v(out_p) - v(out_n))
let pins_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
echo "gain_db = $&gain_db"
echo "pin_gain_db = $&pins_db"
shell python3 $ROOT/measure/cputime.py
.endc
.end
