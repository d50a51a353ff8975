* calstep_ldo model parameters: comparator offset, trim step and hysteresis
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

* The trip point is VFB - VREFI where DEC changes, DEC high below it, read as
* the comparator offset testbench reads it: DEC at the end of a run of two
* cycles from the operating point. Code 0 is bisected over +/-25.6 mV, then
* codes +1 and -1 over +/-3.2 mV about it, each to 0.05 mV. Last, code 0 is
* bisected again with the first cycle @HELD_MV@ mV above and then below the
* trial, which leaves DEC low and then high before the decision that is read.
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
echo calstep ratio $&ratio_now
echo calstep vrefi $&vrefi_now
setplot const
destroy all

let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 0
let codes[4] = 0
let firsts = vector(5)*0
let firsts[3] = @HELD_MV@m
let firsts[4] = -@HELD_MV@m
let centre = 0
let c = 0
while c lt 5

  * set the code
  let code = codes[c]
  let mag = abs(code)
  let neg = code lt 0
  alter vt4 dc = $vdd_now*neg
  alter vt0 dc = $vdd_now*mag

  * span of this search
  if c eq 0
    let low = -25.6m
    let high = 25.6m
    let trials = 10
  else
    let low = centre - 3.2m
    let high = centre + 3.2m
    let trials = 7
  end

  * bisect on DEC at the end of the run
  let k = 0
  while k lt trials
    let mid = (low + high)/2
    let vfirst = ($vrefi + mid + firsts[c])/$ratio
    let vset = ($vrefi + mid)/$ratio
    alter @vout[pwl] = [ 0 $&vfirst 3.55n $&vfirst 3.65n $&vset ]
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
  if c lt 3
    echo calstep trip $&code $&low $&high
  else
    let first_mv = firsts[c]*1e3
    echo calstep held $&first_mv $&low $&high
  end
  if c eq 0
    let centre = (low + high)/2
  end
  let c = c + 1
end
echo calstep end
.endc
.end
