* trim search known answer
.param vdd = 1.62 search = 0
.param offset = 5.6m lsb = 1m dec_high = 1 dec_stop = 10u
.temp 100

* supply and trim pins
vsupply vin 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* signed trim code, bit 4 the sign, each pin read at half VIN
btrim trim_value 0 v=(v(trim4) > v(vin)/2 ? -1 : 1) *
+ ((v(trim3) > v(vin)/2 ? 8 : 0) + (v(trim2) > v(vin)/2 ? 4 : 0) + (v(trim1) > v(vin)/2 ? 2 : 0) + (v(trim0) > v(vin)/2 ? 1 : 0))

* DEC rises every 40 ns, until dec_stop
vdec_wave dec_wave 0 pulse(0 {vdd*dec_high} 13n 1n 1n 12n 40n)
bdec dec 0 v=v(dec_wave)*(time < {dec_stop})

* Mean output of 1.4 V + offset + lsb x code at 27 C, 1.8 V and the search
* load. A 20 mV ripple at the DEC period averages out over whole cycles only.
* The other corner terms move the answer if the search runs elsewhere.
vripple ripple 0 sin(0 20m 25meg 13n)
bvout vout 0 v=1.4 + {offset} + {lsb}*v(trim_value) + v(ripple)
+ + 1m*(temper - 27) + 50m*(v(vin) - 1.8) + 20m*(1 - {search})

.control
set noaskquit
set num_threads=1
save vout dec
.endc
.end
