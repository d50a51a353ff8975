* offset measurement known answer
.param vdd = 1.62
.param offset = 7.3m lsb = 1.1m drift = 20u ratio = 0.5
.temp 100

* supply and temperature probe at the 1.62 V, 100 C corner
vin vin 0 {vdd}
btemp temp_probe 0 v=temper

* output from a source, VFB at the divider ratio of it, VREFI at 0.7 V
vout vout 0 1.4
efb vfb 0 vout 0 {ratio}
vrefi vrefi 0 0.7

* trim code pins set by the search
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* signed trim code, bit 4 the sign
bcode code 0 v=(v(t4) > v(vin)/2 ? -1 : 1) *
+ ((v(t3) > v(vin)/2 ? 8 : 0) + (v(t2) > v(vin)/2 ? 4 : 0) + (v(t1) > v(vin)/2 ? 2 : 0) + (v(t0) > v(vin)/2 ? 1 : 0))

* Trip point of offset + code x lsb at 1.8 V and 27 C. The code step scales with
* VIN and the trip point moves by drift per kelvin, so the corner jobs differ.
btrip trip 0 v={offset} + v(code)*{lsb}*v(vin)/1.8 + {drift}*(temper - 27)

* DEC is VIN while VFB - VREFI is below the trip point
bdec dec 0 v=v(vfb) - v(vrefi) < v(trip) ? v(vin) : 0

.control
set noaskquit
save dec vin vfb vout vrefi temp_probe
op
.endc
.end
