* calstep_ldo model parameters: output capacitance, divider and sink
.include @HEADER@
.include @NETLIST@

* supply and reference
vin VIN 0 {vdd}
vref vref_src 0 0.7

* everything on VOUT, with units @UNITS_ON@ on and the sink off
vout VOUT 0 dc 1.4 ac 1
@EN_SOURCES@
xpass VIN 0 VOUT @EN_PINS@ passarray
rref vref_src VREF 1k
xdiv VOUT VREF 0 VFB VREFI divider
vdis DIS 0 0
xdis VIN 0 VOUT DIS discharge
xcap VOUT 0 outcap

* the output capacitor alone
vcap CAP 0 dc 1.4 ac 1
xcap_alone CAP 0 outcap

* the divider alone
vdivider DIVIDER 0 1.4
rref_alone vref_src VREF_ALONE 1k
xdiv_alone DIVIDER VREF_ALONE 0 VFB_ALONE VREFI_ALONE divider

* the sink alone
vsink SINK 0 1.4
vsink_enable SINK_ENABLE 0 0
xdis_alone VIN 0 SINK SINK_ENABLE discharge

* A source's current is counted from its + pin through it, so the current
* drawn from VOUT is -i and C = -Im(i)/(2 pi f) at 1 V.
.control
set num_threads=1
set noaskquit
ac dec 1 1e6 1e8
let frequency_low = real(frequency[0])
let frequency_high = real(frequency[2])
let all_c = -imag(i(vout))/(2*pi*real(frequency))
let cap_c = -imag(i(vcap))/(2*pi*real(frequency))
let all_low = all_c[0]
let all_high = all_c[2]
let cap_low = cap_c[0]
let cap_high = cap_c[2]
echo calstep frequency $&frequency_low $&frequency_high
echo calstep cout $&all_low $&all_high
echo calstep outcap $&cap_low $&cap_high
setplot const
destroy all

* divider at 1.4 V
dc vdivider 1.4 1.5 0.1
let ratio = v(vfb_alone)[0]/v(divider)[0]
let divider_current = -i(vdivider)[0]
echo calstep divider $&ratio $&divider_current
setplot const
destroy all

* sink with DIS low and high
dc vsink_enable 0 @VDD@ @VDD@
let sink_off = -i(vsink)[0]
let sink_on = -i(vsink)[1]
let level_off = v(sink_enable)[0]
let level_on = v(sink_enable)[1]
echo calstep sink $&level_off $&sink_off $&level_on $&sink_on
echo calstep end
.endc
.end
