* calstep_ldo model parameters: comparator input noise
.include @HEADER@
.include @NETLIST@
.include @LOAD@

* KLU gives wrong .noise results, so this deck keeps the sparse solver
.options sparse

* Evaluation held at its start: CLK high, the inputs at the code 0 trip point
* and XP, XN held by sources where the input pair integrates. The latch nfets
* stay off there, so the sources take the input pair's drain current alone.
vin VIN 0 {vdd}
vclk CLK 0 {vdd}
vreference VREFI 0 0.7
vfeedback VFB VREFI dc @TRIP@ ac 1
vout VOUT 0 1.4
vxp XP 0 @X_LEVEL@
vxn XN 0 @X_LEVEL@

* differential drain current as a voltage, 1 V per A
hsense sense 0 poly(2) vxp vxn 0 1 -1

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
op
let current_p = i(vxp)
let current_n = i(vxn)
echo calstep bias $&current_p $&current_n
noise v(sense) vfeedback dec @POINTS@ @START@ @STOP@
setplot noise1
wrdata @SPECTRUM@ inoise_spectrum onoise_spectrum
echo calstep spectrum
echo calstep end
.endc
.end
