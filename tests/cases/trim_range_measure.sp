* trim range measurement known answer
.param vdd = 1.8
.param offset = 0.37m lsb_low = 1.3m lsb_high = 1.3m stuck = -1

* supply
vin vin 0 {vdd}

* output from a source, VFB at half of it, VREFI at 0.7 V
vout vout 0 1.4
efb vfb 0 vout 0 0.5
vrefi vrefi 0 0.7

* trim code pins set by the bench
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* signed trim code, bit 4 the sign
bcode code 0 v=(v(t4) > v(vin)/2 ? -1 : 1) *
+ ((v(t3) > v(vin)/2 ? 8 : 0) + (v(t2) > v(vin)/2 ? 4 : 0) + (v(t1) > v(vin)/2 ? 2 : 0) + (v(t0) > v(vin)/2 ? 1 : 0))

* Trip point of offset + code x lsb, with a step of its own on each sign
btrip trip 0 v={offset} + v(code)*(v(code) < 0 ? {lsb_low} : {lsb_high})

* DEC is VIN while VFB - VREFI is below the trip point, or stuck low (0) or
* high (1)
bdec dec 0 v={stuck} < 0 ? (v(vfb) - v(vrefi) < v(trip) ? v(vin) : 0) : {stuck}*v(vin)

.control
.endc
.end
