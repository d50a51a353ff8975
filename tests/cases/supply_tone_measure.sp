* supply tone measurement known answer
.param vdd = 1.8 tone = 1
.param out_tone = 5m out_phase = 30 harmonic = 3m

* the bench's supply, a 50 mV and 2 MHz tone from 0.5 us
vsupply vin 0 dc {vdd} sin({vdd} {50m*tone} 2meg 0.5u)

* Output ramp to 1.40 V, then the tone at out_phase degrees from 0.5 us. A
* 4 MHz harmonic and the ramp's mean must not reach the 2 MHz projection.
vlevel level 0 pwl(0 0 30n 0 200n 1.40)
vtone tone_out level sin(0 {out_tone} 2meg 0.5u 0 {out_phase})
vharmonic vout tone_out sin(0 {harmonic} 4meg 0.5u)

* corner probe
btemp temp_probe 0 v=temper
vdec dec 0 0

.control
set noaskquit
set num_threads=1
save vout vin dec temp_probe
.endc
.end
