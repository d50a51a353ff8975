* calstep_ldo comparator offset and trim search
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trim.spice
.include $ROOT/circuits/srlatch.spice

* supply and temperature probe
vin VIN 0 {vdd}
btemp temp_probe 0 v=temper

* clock, 200 MHz through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xclk1 clk_src 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 VIN VIN CLK sky130_fd_sc_hd__inv_4

* reference through its 1 kOhm source, output from a source
vref vref_src 0 0.7
rref vref_src VREF 1k
vout VOUT 0 1.4

* trim code through 1 kOhm pad drivers, set by the search
vt4 t4_src 0 0
vt3 t3_src 0 0
vt2 t2_src 0 0
vt1 t1_src 0 0
vt0 t0_src 0 0
rt4 t4_src TRIM4 1k
rt3 t3_src TRIM3 1k
rt2 t2_src TRIM2 1k
rt1 t1_src TRIM1 1k
rt0 t0_src TRIM0 1k

* device under test
xdiv VOUT VREF 0 VFB VREFI divider
xcmp VIN 0 CLK VREFI VFB OUTP OUTN XP XN comparator
xtrim VIN 0 XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim
xlatch VIN 0 OUTN OUTP DEC DECB srlatch

* latch load, four pass-unit drivers and the controller flop
xload0 DEC 0 0 VIN VIN load0 sky130_fd_sc_hd__inv_1
xload1 DEC 0 0 VIN VIN load1 sky130_fd_sc_hd__inv_1
xload2 DEC 0 0 VIN VIN load2 sky130_fd_sc_hd__inv_1
xload3 DEC 0 0 VIN VIN load3 sky130_fd_sc_hd__inv_1
cflop DEC 0 2f
cw_dec DEC 0 20f
cw_outp OUTP 0 3f
cw_outn OUTN 0 3f

* The trip point is the VFB - VREFI at which DEC changes, DEC = 1 below it.
* Each trial starts from the operating point and reads DEC after the second
* evaluation. Jobs: 1 untrimmed at 27 C and 1.8 V, then the code search and
* 2, 3 the two codes beside the flip, 4 the held code at the corner, 5 code 0
* at the corner. Control state lives in the const plot because every analysis
* opens a plot of its own.
.control
set noaskquit
save dec vin vfb vout vrefi temp_probe

* capture the corner supply and temperature
op
let temp_now = v(temp_probe)
let vdd_now = v(vin)
set corner_temp = $&temp_now
set corner_vdd = $&vdd_now
echo corner supply $corner_vdd V, temperature $corner_temp C
setplot const
destroy all

let span = 0.05
let steps = 11
let trip = vector(6)*0
let code = 0
let held = 0
let code_low = 0
let code_high = 0
let vdd_now = 1.8
let job = 1

while job le 5

  * set temperature and supply
  if job = 1
    alterparam vdd=1.8
    reset
    option temp=27
    setplot const
    let vdd_now = 1.8
  end
  if job = 4
    alterparam vdd=$corner_vdd
    reset
    option temp=$corner_temp
    setplot const
    let vdd_now = $corner_vdd
  end

  * divider ratio at this temperature
  op
  let ratio_now = v(vfb)/v(vout)
  let vrefi_now = v(vrefi)
  set ratio = $&ratio_now
  set vrefi = $&vrefi_now
  setplot const
  destroy all

  * binary search of the code, smallest code with DEC = 1 at zero input
  if job = 2
    let low = -16
    let high = 16
    while high - low gt 1
      let code = floor((low + high)/2)
      let mag = abs(code)
      let b3 = floor(mag/8)
      let b2 = floor((mag - 8*b3)/4)
      let b1 = floor((mag - 8*b3 - 4*b2)/2)
      let b0 = mag - 8*b3 - 4*b2 - 2*b1
      let neg = code lt 0
      alter vt4 dc = vdd_now*neg
      alter vt3 dc = vdd_now*b3
      alter vt2 dc = vdd_now*b2
      alter vt1 dc = vdd_now*b1
      alter vt0 dc = vdd_now*b0
      let vset = $vrefi/$ratio
      alter vout dc = vset
      tran 20p 10.9n
      let last = length(v(dec)) - 1
      let q = v(dec)[last] gt vdd_now/2
      set qs = $&q
      setplot const
      destroy all
      if $qs = 1
        let high = code
      else
        let low = code
      end
    end
    let code_high = high
    let code_low = high - 1
    if code_high gt 15
      let code_high = 15
    end
    if code_low lt -15
      let code_low = -15
    end
    let code = code_low
  end

  * code for this job
  if job = 1
    let code = 0
  end
  if job = 3
    let code = code_high
  end
  if job = 4
    let code = held
  end
  if job = 5
    let code = 0
  end
  let mag = abs(code)
  let b3 = floor(mag/8)
  let b2 = floor((mag - 8*b3)/4)
  let b1 = floor((mag - 8*b3 - 4*b2)/2)
  let b0 = mag - 8*b3 - 4*b2 - 2*b1
  let neg = code lt 0
  alter vt4 dc = vdd_now*neg
  alter vt3 dc = vdd_now*b3
  alter vt2 dc = vdd_now*b2
  alter vt1 dc = vdd_now*b1
  alter vt0 dc = vdd_now*b0

  * bisect the trip point between -span and +span
  let low = -span
  let high = span
  let k = 0
  while k lt steps
    let mid = (low + high)/2
    let vset = ($vrefi + mid)/$ratio
    alter vout dc = vset
    tran 20p 10.9n
    let last = length(v(dec)) - 1
    let q = v(dec)[last] gt vdd_now/2
    set qs = $&q
    setplot const
    destroy all
    if $qs = 1
      let low = mid
    else
      let high = mid
    end
    let k = k + 1
  end
  let trip[job] = (low + high)/2
  if low le -span*0.999
    let trip[job] = 1
  end
  if high ge span*0.999
    let trip[job] = 1
  end
  let trip_now = trip[job]*1000
  echo job $&job code $&code trip $&trip_now mV

  * hold the better of the two codes beside the flip
  if job = 3
    let held = code_low
    if abs(trip[3]) lt abs(trip[2])
      let held = code_high
    end
  end

  let job = job + 1
end

* report, a trip point outside the search span voids its figure
let in_range = (abs(trip[1]) lt span) and (abs(trip[2]) lt span) and (abs(trip[3]) lt span) and (abs(trip[4]) lt span) and (abs(trip[5]) lt span)
if in_range
  let untrimmed_mv = trip[1]*1000
  let trimmed_mv = abs(trip[4])*1000
  let correction_mv = (trip[4] - trip[5])*1000
  let held_trip_mv = trip[2]*1000
  if held = code_high
    let held_trip_mv = trip[3]*1000
  end
  let correction_27_mv = held_trip_mv - untrimmed_mv
  echo untrimmed_mv = $&untrimmed_mv
  echo code = $&held
  echo trimmed_mv = $&trimmed_mv
  echo correction_mv = $&correction_mv
  echo correction_27_mv = $&correction_27_mv
  echo residual_27_mv = $&held_trip_mv
else
  echo trip point outside the search span, no figures
end
.endc
.end
