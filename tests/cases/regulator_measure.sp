* regulator measurement known answer
.param dec_delay = 10n

* output trapezoid from 1.395 V to 1.405 V, 100 ns period, mean 1.400 V
vripple vout 0 pulse(1.395 1.405 0 40n 40n 10n 100n)

* load from 9 mA to 11 mA through the meter, mean 10 mA
vmeter vout vload 0
iload vload 0 pulse(9m 11m 0 40n 40n 10n 100n)

* supply drawing 50 uA more than the load
vsupply vin 0 1.8
isupply vin 0 10.05m

* DEC pulse train of 60 ns period
vdec dec 0 pulse(0 1.8 {dec_delay} 1n 1n 20n 60n)

.control
save vout dec i(vsupply) i(vmeter)
tran 100p 4.5u
.endc
.end
