* supply tone measurement known answer

* 1.8 V supply with a 50 mV, 2 MHz tone from 1 us
vsupply vin 0 dc 1.8 sin(1.8 50m 2meg 1u)

* output ramp to 1.4 V, then a 5 mV, 2 MHz tone at 30 degrees from 1 us
vlevel level 0 pwl(0 0 200n 1.4)
vtone vout level sin(0 5m 2meg 1u 0 30)

* a digital node named phase, as the controller harness has: a vector of the
* measurement must not share its name, or ngspice reads the event node instead
vtoggle toggle 0 pulse(0 1.8 0 100p 100p 2.4n 5n)
atoggle [toggle] [phase] toggle_in
.model toggle_in adc_bridge in_low=0.9 in_high=0.9

.control
save vout vin
tran 100p 3u
.endc
.end
