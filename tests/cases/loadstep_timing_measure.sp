* load step timing known answer
.param high_run = 1 low_run = 2 dec_stop = 20u
.param pattern = {high_run + low_run}

* Clock edges at 2.55 ns plus whole periods. DEC is high for high_run cycles
* and low for low_run cycles, each level set 2 ns after an edge, until
* dec_stop. VOUT falls 100 mV with the step source.
vclk clk 0 pulse(0 1.8 2.5n 100p 100p 2.4n 5n)
* cycle counts half way between integers, because floor turns the rounding
* error of a node voltage into a whole cycle
bcount count 0 v=floor((time - 4.55n)/5n) + 0.5
bphase phase 0 v=v(count) - {pattern}*floor(v(count)/{pattern})
bdec dec 0 v=(v(phase) < {high_run} && v(count) > 0 && time < {dec_stop}) ? 1.8 : 0
vstep step 0 pulse(0 1 1 20n 20n 140n 2)
bvout vout 0 v=1.4 - 0.1*v(step)

* supply and corner probe, 1.05 mA from VIN and 1.00 mA into the load at 1.400 V
btemp temp_probe 0 v=temper
vsupply vin 0 1.8
rsupply vin 0 1714.2857
vmeter vout vload 0
rload vload 0 1.4k

.control
set noaskquit
set num_threads=1
save vout dec clk i(vsupply) i(vmeter) temp_probe vin
.endc
.end
