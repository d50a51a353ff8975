* calstep_ldo trim transfer curve
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @LOAD@

* supply
vin VIN 0 {vdd}

* clock, 200 MHz through kit inverters, first rise at 0.25 ns
vclk clk_src 0 pulse(0 {vdd} 0.1n 100p 100p 2.4n 5n)
xclk1 clk_src 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 VIN VIN CLK sky130_fd_sc_hd__inv_4

* reference through its 1 kOhm source, output from a source that can step in
* the first precharge
vref vref_src 0 0.7
rref vref_src VREF 1k
vout VOUT 0 dc 1.4 pwl(0 1.4 3.55n 1.4 3.65n 1.4)
xdiv VOUT VREF 0 VFB VREFI divider

* The trip point of each code from -15 to +15 is VFB - VREFI where DEC
* changes, bisected over +/-51.2 mV to 0.05 mV on DEC at the end of a run of
* two cycles from the operating point, as the offset deck reads code 0.
.control
set num_threads=1
set noaskquit
save dec vfb vout vrefi vin

* corner divider ratio and reference
op
let ratio_now = v(vfb)/v(vout)
let vrefi_now = v(vrefi)
let vdd_now = v(vin)
set ratio = $&ratio_now
set vrefi = $&vrefi_now
set vdd_now = $&vdd_now
setplot const
destroy all

let code = -15
while code le 15

  * set the sign and the magnitude bits
  let mag = abs(code)
  let neg = code lt 0
  let bit3 = floor(mag/8)
  let bit2 = floor(mag/4) - 2*floor(mag/8)
  let bit1 = floor(mag/2) - 2*floor(mag/4)
  let bit0 = mag - 2*floor(mag/2)
  alter vt4 dc = $vdd_now*neg
  alter vt3 dc = $vdd_now*bit3
  alter vt2 dc = $vdd_now*bit2
  alter vt1 dc = $vdd_now*bit1
  alter vt0 dc = $vdd_now*bit0

  * bisect on DEC at the end of the run
  let low = -51.2m
  let high = 51.2m
  let k = 0
  while k lt 11
    let mid = (low + high)/2
    let vset = ($vrefi + mid)/$ratio
    alter @vout[pwl] = [ 0 $&vset 3.55n $&vset 3.65n $&vset ]
    tran 20p 8.3n 0 100p
    let last = length(v(dec)) - 1
    let q_now = v(dec)[last] gt $vdd_now/2
    set q_set = $&q_now
    setplot const
    destroy all
    if $q_set = 1
      let low = mid
    else
      let high = mid
    end
    let k = k + 1
  end
  echo calstep trip $&code $&low $&high
  let code = code + 1
end
echo calstep end
.endc
.end
