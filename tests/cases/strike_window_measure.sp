* strike window measurement known answer
.param clean_dip = 0 clean_bump = 0
.param late_low = 0 early_low = 0 late_high = 0 early_high = 0 extra_high = 0

* supply, 200 MHz clock rising through half VIN at 1.15 ns and falling at 3.65 ns
vin vin 0 1.8
vclk clk 0 pulse(0 1.8 1.1n 100p 100p 2.4n 5n)

* First sweep, DEC right when high. DEC is low at the rise of cycle 2 (phase 0)
* and at the rise of cycle 119 and the capture edge after it (phase 39). It
* drops by late_low from the fall of cycle 5 to past the capture edge of cycle
* 6 (phase 1), by early_low from the rise of cycle 8 to 1.35 ns after its fall
* (phase 2), and by clean_dip at the rise of cycle 31, a clean cycle.
* Second sweep, DEC right when low. DEC rises by late_high from the fall of
* cycle 127 to past the capture edge of cycle 128 (phase 0), by early_high from
* the rise of cycle 130 to 1.35 ns after its fall (phase 1), by extra_high in the
* same way as late_high in phases 5, 6 and 7, and by clean_bump at the rise of
* cycle 132, a clean cycle. DEC is high at the rise of cycle 244 (phase 39).
vdec dec 0 pwl(0 1.8
+ 10.15n 1.8 10.25n 0 11.25n 0 11.35n 1.8
+ 28.75n 1.8 28.85n {1.8-late_low} 31.25n {1.8-late_low} 31.35n 1.8
+ 41.25n 1.8 41.35n {1.8-early_low} 45n {1.8-early_low} 45.1n 1.8
+ 155.15n 1.8 155.25n {1.8-clean_dip} 157.15n {1.8-clean_dip} 157.25n 1.8
+ 595.95n 1.8 596.05n 0 601.25n 0 601.35n 1.8
+ 604n 1.8 605n 0
+ 638.75n 0 638.85n {late_high} 641.25n {late_high} 641.35n 0
+ 651.25n 0 651.35n {early_high} 655n {early_high} 655.1n 0
+ 660.15n 0 660.25n {clean_bump} 662.15n {clean_bump} 662.25n 0
+ 713.75n 0 713.85n {extra_high} 716.25n {extra_high} 716.35n 0
+ 728.75n 0 728.85n {extra_high} 731.25n {extra_high} 731.35n 0
+ 743.75n 0 743.85n {extra_high} 746.25n {extra_high} 746.35n 0
+ 1220.95n 0 1221.05n 1.8 1221.25n 1.8 1221.35n 0
+ 1237n 0)

.control
set noaskquit
save clk dec vin
tran 5p 1237n 0 20p
.endc
.end
