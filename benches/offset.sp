* calstep_ldo comparator offset and trim search
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trim.spice
.include $ROOT/circuits/srlatch.spice

* supply and temperature probe
vin VIN 0 {vdd}
btemp temp_probe 0 v=temper

* clock, 200 MHz through kit buffers, first rise at 0.25 ns
vclk clk_src 0 pulse(0 {vdd} 0.1n 100p 100p 2.4n 5n)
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

* DEC net: the six proportional pass units with their drivers, as drawn in
* the pass array, the controller port and the wires
xdrive_p0 gate0 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n0 gate0 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit0 VOUT gate0 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate0 gate0 0 2f
xdrive_p1 gate1 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n1 gate1 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit1 VOUT gate1 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate1 gate1 0 2f
xdrive_p2 gate2 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n2 gate2 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit2 VOUT gate2 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate2 gate2 0 2f
xdrive_p3 gate3 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n3 gate3 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit3 VOUT gate3 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate3 gate3 0 2f
xdrive_p4 gate4 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n4 gate4 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit4 VOUT gate4 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate4 gate4 0 2f
xdrive_p5 gate5 DEC VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n5 gate5 DEC 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit5 VOUT gate5 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate5 gate5 0 2f
* controller DEC port, one clkdlybuf4s15_1 ahead of the capture flops in the
* routed controller, 2.2 fF at tt, and 1.1 fF of routed wire
cflop DEC 0 3.3f
cw_dec DEC 0 20f
* the pass array's own DEC wire
cw_dec_array DEC 0 15f
cw_outp OUTP 0 3f
cw_outn OUTN 0 3f

* The trip point is the VFB - VREFI at which DEC changes, DEC = 1 below it.
* Each trial starts from the operating point and reads DEC 0.6 ns after the
* second evaluation. The first decision's kickback is still on the inputs then,
* as it is in the loop, and a read after the first evaluation moved trip points
* by up to 0.2 mV. A 100 ps step limit moves them by at most 0.08 mV from those
* at 20 ps. Stages: 1 code 0 at 27 C and 1.8 V, 2 the code search, 3 and 4 the
* codes below and above the flip, 5 code 0 and 6 the held code at the corner.
* Control state lives in the const plot because every analysis opens a plot of
* its own.
*
* The code is the one that the search on the regulator's mean output finds.
* The regulator's mean at 5 mA sits loop_bias above the trip point referred to
* VOUT, so the search aims the trip point at the VFB - VREFI that this die's
* own divider gives at 1.400 V less that bias. Held-out regulator runs at tt,
* 27 C, 1.8 V and 5 mA without mismatch put the bias at -0.22, +0.66 and
* +0.17 mV at codes 0, -1 and +1, and their mean is used.
.control
set noaskquit
save dec vin vfb vout vrefi temp_probe

* capture the corner supply, temperature and divider ratio
op
let temp_now = v(temp_probe)
let vdd_now = v(vin)
let ratio_now = v(vfb)/v(vout)
let vrefi_now = v(vrefi)
let same_now = (abs(temp_now - 27) lt 0.01) and (abs(vdd_now - 1.8) lt 1e-4)
set corner_temp = $&temp_now
set corner_vdd = $&vdd_now
set corner_ratio = $&ratio_now
set corner_vrefi = $&vrefi_now
set same_corner = $&same_now
echo corner supply $corner_vdd V, temperature $corner_temp C
setplot const
destroy all

* A code beside the flip trips within one code step of the target, and the corner
* moves a trip point by a few millivolts, so those spans are narrow. At 27 C and
* 1.8 V the corner stages would repeat stages 1 and 3 or 4, which stand in.
let resolution = 0.2m
let loop_bias = 0.2m
let wide_span = 25.6m
let side_span = 3.2m
let corner_span = 6.4m
let trip = vector(7)*0
let target = 0
let divider = 0
let ratio_27 = 0.5
let void = 0
let code = 0
let held = 0
let held_trip = 0
let code_low = 0
let code_high = 0
let vdd_now = 1.8
let stage = 1

while stage le 6

  * go to 27 C and 1.8 V, then back to the corner
  if stage = 1
    alterparam vdd=1.8
    reset
    option temp=27
    setplot const
    let vdd_now = 1.8
  end
  if (stage eq 5) and ($same_corner eq 0)
    alterparam vdd=$corner_vdd
    reset
    option temp=$corner_temp
    setplot const
    let vdd_now = $corner_vdd
  end

  * divider ratio at 27 C, the corner's is known
  if stage = 1
    op
    let ratio_now = v(vfb)/v(vout)
    let vrefi_now = v(vrefi)
    set ratio = $&ratio_now
    set vrefi = $&vrefi_now
    setplot const
    destroy all
    let ratio_27 = $ratio
    let divider = $ratio*1.4 - $vrefi
    let target = $ratio*(1.4 - loop_bias) - $vrefi
  end
  if stage = 5
    set ratio = $corner_ratio
    set vrefi = $corner_vrefi
  end

  * span of this stage, an end that no trial moves is open
  let run = 1
  let by_code = 0
  let open_low = 1
  let open_high = 1
  if stage = 1
    let code = 0
    let low = -wide_span
    let high = wide_span
  end
  if stage = 2
    let by_code = 1
    let low = -16
    let high = 16
  end
  if stage = 3
    let run = (code_low ge -15)
    let code = code_low
    let low = target - side_span
    let high = target
    let open_high = 0
  end
  if stage = 4
    let run = (code_high le 15)
    let code = code_high
    let low = target
    let high = target + side_span
    let open_low = 0
    if code_low ge -15
      let high = 3*target - 2*trip[3]
      let open_high = 0
    end
  end
  if stage = 5
    let run = 1 - $same_corner
    let code = 0
    let low = trip[1] - corner_span
    let high = trip[1] + corner_span
  end
  if stage = 6
    let run = 1 - $same_corner
    let code = held
    let low = trip[5] + held_trip - trip[1] - corner_span
    let high = trip[5] + held_trip - trip[1] + corner_span
  end
  let span_low = low
  let span_high = high
  let more = run
  let first = 1

  * bisect the input, or the code at the target
  while more

    * set the code and VFB of this trial
    let mid = (low + high)/2
    if by_code
      let code = floor(mid)
      let mid = target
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
    let vset = ($vrefi + mid)/$ratio
    alter vout dc = vset

    * read DEC after two cycles
    tran 20p 8.3n 0 100p
    let last = length(v(dec)) - 1
    let q_now = v(dec)[last] gt vdd_now/2
    set q_set = $&q_now
    setplot const
    destroy all
    let q = $q_set

    * keep the half that holds the flip
    if by_code
      if q
        let high = code
      else
        let low = code
      end
      let more = (high - low gt 1)
    else
      if q
        let low = mid
      else
        let high = mid
      end
      let more = (high - low gt resolution*1.001)
    end

    * The first trial above the flip is the lower trip point mirrored about
    * the target, and DEC high there holds the lower code without a search.
    if (stage eq 4) and first and (code_low ge -15) and q
      let more = 0
      let run = 0
    end
    let first = 0
  end

  * code pair from the search, or the trip point of the stage
  if stage = 2
    let code_low = high - 1
    let code_high = high
    echo code search: DEC changes between codes $&code_low and $&code_high
  end
  if (stage ne 2) and run
    let trip[stage] = (low + high)/2
    if (open_low and (low lt span_low + resolution/4)) or (open_high and (high gt span_high - resolution/4))
      let void = 1
    end
    let trip_now = trip[stage]*1000
    echo stage $&stage code $&code trip $&trip_now mV
  end
  if (stage eq 4) and (run eq 0) and (code_high le 15)
    echo stage 4 code $&code not searched as DEC is high at the mirrored lower trip
  end

  * hold the code whose trip point lies nearer the target
  if stage = 4
    let held = code_low
    let held_trip = trip[3]
    if run
      let held = code_high
      let held_trip = trip[4]
    end
  end
  if (stage eq 6) and $same_corner
    let trip[5] = trip[1]
    let trip[6] = held_trip
  end
  let stage = stage + 1
end

* report, a trip point outside its span voids every figure
if void
  echo trip point outside the search span, no figures
else
  let untrimmed_mv = trip[1]*1000
  let trimmed_mv = abs(trip[6])*1000
  let correction_mv = (trip[6] - trip[5])*1000
  let correction_27_mv = (held_trip - trip[1])*1000
  let residual_27_mv = held_trip*1000
  let divider_mv = divider*1000
  let target_mv = target*1000
  let output_error_mv = (held_trip - target)/ratio_27*1000
  echo untrimmed_mv = $&untrimmed_mv
  echo code = $&held
  echo trimmed_mv = $&trimmed_mv
  echo correction_mv = $&correction_mv
  echo correction_27_mv = $&correction_27_mv
  echo residual_27_mv = $&residual_27_mv
  echo divider_mv = $&divider_mv
  echo target_mv = $&target_mv
  echo output_error_mv = $&output_error_mv
end
.endc
.end
