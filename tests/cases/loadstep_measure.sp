* load step measurement known answer
.param stop = 4660n

* The test writes VOUT as vlevel: twelve steps 320 ns apart from 500 ns, each
* with its dip, recovery peak and release overshoot.
VLEVEL_LINE

* supply and corner probe, 1.05 mA from VIN and 1.00 mA into the load at 1.400 V
btemp temp_probe 0 v=temper
vsupply vin 0 1.8
rsupply vin 0 1714.2857
vmeter vout vload 0
rload vload 0 1.4k
vdec dec 0 0
vclk clk 0 0

.control
set noaskquit
set num_threads=1
save vout dec clk i(vsupply) i(vmeter) temp_probe vin
.endc
.end
