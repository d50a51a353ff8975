* calstep_ldo model parameters: comparator and latch delay against overdrive
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @LOAD@

* supply
vin VIN 0 {vdd}

* clock, 200 MHz through kit inverters, first rise at 1 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xclk1 clk_src 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 VIN VIN CLK sky130_fd_sc_hd__inv_4

* reference through its 1 kOhm source
vref vref_src 0 0.7
rref vref_src VREF 1k
xdiv VOUT VREF 0 VFB VREFI divider

* Output rail that moves in the middle of each precharge, about the code 0
* trip point, one value a cycle
vout VOUT 0 pwl(@VOUT_PWL@)

* output common mode, a probe that loads no net
bcm cm 0 v=(v(outp) + v(outn))/2

* Each measure starts from @SENTINEL@ and is printed after it, so that one that
* fails shows as @SENTINEL@ and not as the value of an earlier cycle.
.control
set num_threads=1
set noaskquit
save clk outp outn dec cm vfb vrefi
tran 1p @STOP@ 0 @STEP@
@MEASURES@
echo calstep end
.endc
.end
