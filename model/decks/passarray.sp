* calstep_ldo model parameters: pass unit current and switching
.include @HEADER@
.include @NETLIST@

* supply and output from sources
vin VIN 0 {vdd}
vout VOUT 0 1.4

* Enables from sources, all off. EN0 also carries a pulse for the switching
* run, 100 ps edges at 1 ns and 3 ns.
@EN_SOURCES@

xpass VIN 0 VOUT @EN_PINS@ passarray

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

@SWEEPS@

* unit 0 on and off with VOUT held at 1.4 V
alter vin dc = @VDD@
alter vout dc = 1.4
alter ven0 dc = 0
tran 1p 5n 0 2p
@SWITCHING@
echo calstep end
.endc
.end
