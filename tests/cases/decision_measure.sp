* decision measurement known answer
.param vdd = 1.8
.param low_5mv = 0.30n high_5mv = 0.25n low_1mv = 0.45n high_1mv = 0.40n
.param clock_delay = 1n

* supply, 200 MHz clock with its third rise through half VIN at 11.05 ns
vin vin 0 {vdd}
vclk clk 0 pulse(0 {vdd} {clock_delay} 100p 100p 2.4n 5n)

* output from a source, VFB at half of it, VREFI at 0.7 V
vout vout 0 1.4
efb vfb 0 vout 0 0.5
vrefi vrefi 0 0.7

* overdrive and the decision time it sets
bod od 0 v=v(vfb)-v(vrefi)
bdelay delay 0 v=v(od) < 0 ? (v(od) < -3m ? {low_5mv} : {low_1mv}) : (v(od) > 3m ? {high_5mv} : {high_1mv})

* Each output falls through half VIN in a 50 ps ramp after the third clock rise.
* The output that should stay high falls 3 ns later, so that reading the wrong one shows.
boutn outn 0 v={vdd}*min(max(0.5 - (time - 11.05n - (v(od) < 0 ? v(delay) : 3n))/50p, 0), 1)
boutp outp 0 v={vdd}*min(max(0.5 - (time - 11.05n - (v(od) > 0 ? v(delay) : 3n))/50p, 0), 1)

.control
set noaskquit
save clk outp outn vin vfb vout vrefi
op
.endc
.end
