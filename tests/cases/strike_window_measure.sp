* strike window measurement known answer
.param clean_dip = 0

* supply, 200 MHz clock rising through half VIN at 1.15 ns and falling at 3.65 ns
vin vin 0 1.8
vclk clk 0 pulse(0 1.8 1.1n 100p 100p 2.4n 5n)

* DEC low at the rise and fall of cycle 2 (phase 0), the rise of cycle 5 (phase 1),
* the fall of cycle 62 (phase 20) and both edges of cycle 119 (phase 39)
* DEC drops by clean_dip at the rise of cycle 31, a clean cycle
vdec dec 0 pwl(0 1.8
+ 10.15n 1.8 10.25n 0 14.65n 0 14.75n 1.8
+ 25.15n 1.8 25.25n 0 27.15n 0 27.25n 1.8
+ 155.15n 1.8 155.25n {1.8-clean_dip} 157.15n {1.8-clean_dip} 157.25n 1.8
+ 312.65n 1.8 312.75n 0 314.65n 0 314.75n 1.8
+ 595.15n 1.8 595.25n 0 599.65n 0 599.75n 1.8
+ 612n 1.8)

.control
set noaskquit
save clk dec vin
tran 5p 612n 0 20p
.endc
.end
