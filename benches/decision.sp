* calstep_ldo comparator decision and DEC timing
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trim.spice
.include $ROOT/circuits/srlatch.spice

* supply
vin VIN 0 {vdd}

* clock, 200 MHz through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xclk1 clk_src 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 VIN VIN CLK sky130_fd_sc_hd__inv_4

* reference through its 1 kOhm source
vref vref_src 0 0.7
rref vref_src VREF 1k

* Output rail that steps in each precharge, so that the decision and DEC change
* in every cycle, as they do when VOUT sits at the trip point
vout VOUT 0 pulse(1.4 1.4 4.45n 100p 100p 4.9n 10n)

* trim code through 1 kOhm pad drivers, set by the control block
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

* Each code's trip point is found first, and the overdrive is taken about it,
* so that the code's capacitance is seen and not its offset. The rail is low in
* cycles 1, 3 and 5 (DEC rises in cycle 3) and high in cycles 2 and 4 (DEC
* falls in cycle 4). Delays run from CLK at the comparator pin to half VIN, and
* the capture time from DEC at half VIN to the next rising CLK edge, where the
* controller takes it. Slews are 20 to 80 %, as the kit's Liberty has them.
.control
set noaskquit
save clk outp outn dec vin vfb vout vrefi

* divider ratio at the corner
op
let ratio_now = v(vfb)/v(vout)
let vrefi_now = v(vrefi)
let vdd_now = v(vin)
set ratio = $&ratio_now
set vrefi = $&vrefi_now
set vdd_now = $&vdd_now
setplot const
destroy all

let codes = vector(3)
let codes[0] = -15
let codes[1] = 0
let codes[2] = 15
let sizes = vector(3)
let sizes[0] = 0.005
let sizes[1] = 0.001
let sizes[2] = 0.05
let half_now = $vdd_now/2
let low_now = 0.2*$vdd_now
let high_now = 0.8*$vdd_now
set half = $&half_now
set low_level = $&low_now
set high_level = $&high_now
let out_delay = vector(18)
let dec_delay = vector(18)
let dec_slew = vector(18)
let capture = vector(18)
let rising = vector(18)
let trips = vector(3)
let c = 0
while c lt 3

  * set the code
  let code = codes[c]
  let mag = abs(code)
  let b3 = floor(mag/8)
  let b2 = floor((mag - 8*b3)/4)
  let b1 = floor((mag - 8*b3 - 4*b2)/2)
  let b0 = mag - 8*b3 - 4*b2 - 2*b1
  let neg = code lt 0
  alter vt4 dc = $vdd_now*neg
  alter vt3 dc = $vdd_now*b3
  alter vt2 dc = $vdd_now*b2
  alter vt1 dc = $vdd_now*b1
  alter vt0 dc = $vdd_now*b0

  * bisect the trip point between -40 and +40 mV with a steady rail
  * The comparator's own decision in the second evaluation is read, not DEC,
  * because a decision later than about 1.85 ns at ss_cold is cut short by
  * precharge before the latch flips, which biased a DEC trip by 1 mV.
  let low = -0.04
  let high = 0.04
  let k = 0
  while k lt 10
    let mid = (low + high)/2
    let vset = ($vrefi + mid)/$ratio
    alter @vout[pulse] = [ $&vset $&vset 4.45n 100p 100p 4.9n 10n ]
    tran 20p 10.9n
    meas tran fall_n min v(outn) from=6.2n to=8.6n
    let q = fall_n lt $vdd_now/2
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
  if (low le -0.0399) or (high ge 0.0399)
    echo trip point of code $&code outside the search span, no figures
    quit 1
  end
  let trip_now = (low + high)/2
  let trips[c] = trip_now
  set trip = $&trip_now
  let trip_mv = trip_now*1000
  echo code $&code trip $&trip_mv mV

  * time the decisions at each overdrive
  let s = 0
  while s lt 3
    let v_low = ($vrefi + $trip - sizes[s])/$ratio
    let v_high = ($vrefi + $trip + sizes[s])/$ratio
    alter @vout[pulse] = [ $&v_low $&v_high 4.45n 100p 100p 4.9n 10n ]
    tran 5p 27n
    let t3 = -1
    let t4 = -1
    let t5 = -1
    meas tran t3 when v(clk)=$half rise=3
    meas tran t4 when v(clk)=$half rise=4
    meas tran t5 when v(clk)=$half rise=5
    if (t3 lt 0) or (t4 lt 0) or (t5 lt 0)
      echo "no CLK edge, no figures"
      quit 1
    end
    let out_low = -1
    let out_high = -1
    let dec_up = -1
    let dec_down = -1
    let up_start = -1
    let up_end = -1
    let down_start = -1
    let down_end = -1
    meas tran out_low when v(outn)=$half fall=1 td=$&t3
    meas tran out_high when v(outp)=$half fall=1 td=$&t4
    meas tran dec_up when v(dec)=$half rise=1 td=$&t3
    meas tran dec_down when v(dec)=$half fall=1 td=$&t4
    meas tran up_start when v(dec)=$low_level rise=1 td=$&t3
    meas tran up_end when v(dec)=$high_level rise=1 td=$&t3
    meas tran down_start when v(dec)=$high_level fall=1 td=$&t4
    meas tran down_end when v(dec)=$low_level fall=1 td=$&t4
    let missing = (out_low lt t3) or (out_high lt t4) or (dec_up lt t3) or (dec_down lt t4)
    let missing = missing or (dec_up gt t4) or (dec_down gt t5) or (up_end lt up_start) or (down_end lt down_start)
    if missing
      echo "no decision or DEC edge in its cycle, no figures"
      quit 1
    end
    let clk_start = -1
    let clk_end = -1
    meas tran clk_start when v(clk)=$low_level rise=4
    meas tran clk_end when v(clk)=$high_level rise=4
    let clk_slew_now = (clk_end - clk_start)*1e9
    set clk_slew = $&clk_slew_now
    let value = (out_low - t3)*1e9
    set out_up = $&value
    let value = (out_high - t4)*1e9
    set out_down = $&value
    let value = (dec_up - t3)*1e9
    set dec_up = $&value
    let value = (dec_down - t4)*1e9
    set dec_down = $&value
    let value = (up_end - up_start)*1e9
    set slew_up = $&value
    let value = (down_end - down_start)*1e9
    set slew_down = $&value
    let value = (t4 - dec_up)*1e9
    set capture_up = $&value
    let value = (t5 - dec_down)*1e9
    set capture_down = $&value
    setplot const
    destroy all
    let i = 6*c + 2*s
    let out_delay[i] = $out_up
    let dec_delay[i] = $dec_up
    let dec_slew[i] = $slew_up
    let capture[i] = $capture_up
    let rising[i] = 1
    let out_delay[i+1] = $out_down
    let dec_delay[i+1] = $dec_down
    let dec_slew[i+1] = $slew_down
    let capture[i+1] = $capture_down
    let rising[i+1] = 0
    let od_mv = sizes[s]*1000
    echo code $&code overdrive $&od_mv mV: output $out_up and $out_down ns, DEC up $dec_up and down $dec_down ns
    let s = s + 1
  end
  let c = c + 1
end

* worst of the codes and both signs
let decision_ns = 0
let decision_1mv_ns = 0
let dec_ns = 0
let dec_1mv_ns = 0
let dec_fast_ns = 10
let c = 0
while c lt 3
  let i = 6*c
  let decision_ns = decision_ns + (out_delay[i] - decision_ns)*(out_delay[i] gt decision_ns)
  let decision_ns = decision_ns + (out_delay[i+1] - decision_ns)*(out_delay[i+1] gt decision_ns)
  let decision_1mv_ns = decision_1mv_ns + (out_delay[i+2] - decision_1mv_ns)*(out_delay[i+2] gt decision_1mv_ns)
  let decision_1mv_ns = decision_1mv_ns + (out_delay[i+3] - decision_1mv_ns)*(out_delay[i+3] gt decision_1mv_ns)
  let dec_ns = dec_ns + (dec_delay[i] - dec_ns)*(dec_delay[i] gt dec_ns)
  let dec_ns = dec_ns + (dec_delay[i+1] - dec_ns)*(dec_delay[i+1] gt dec_ns)
  let dec_1mv_ns = dec_1mv_ns + (dec_delay[i+2] - dec_1mv_ns)*(dec_delay[i+2] gt dec_1mv_ns)
  let dec_1mv_ns = dec_1mv_ns + (dec_delay[i+3] - dec_1mv_ns)*(dec_delay[i+3] gt dec_1mv_ns)
  let dec_fast_ns = dec_fast_ns + (dec_delay[i+4] - dec_fast_ns)*(dec_delay[i+4] lt dec_fast_ns)
  let dec_fast_ns = dec_fast_ns + (dec_delay[i+5] - dec_fast_ns)*(dec_delay[i+5] lt dec_fast_ns)
  let c = c + 1
end
echo decision_ns = $&decision_ns
echo decision_1mv_ns = $&decision_1mv_ns
echo dec_ns = $&dec_ns
echo dec_1mv_ns = $&dec_1mv_ns
echo dec_fast_ns = $&dec_fast_ns
echo clk_slew_ns = $clk_slew

* every 1 mV case for the setup check and every 50 mV case for the hold check
* Each line gives code, capture time or delay, DEC slew and 1 for a rising DEC.
let c = 0
while c lt 3
  let code_now = codes[c]
  let j = 0
  while j lt 2
    let i = 6*c + 2 + j
    let cap = capture[i]
    let slew = dec_slew[i]
    let edge = rising[i]
    echo setup_case $&code_now $&cap $&slew $&edge
    let i = 6*c + 4 + j
    let delay = dec_delay[i]
    let slew = dec_slew[i]
    let edge = rising[i]
    echo hold_case $&code_now $&delay $&slew $&edge
    let j = j + 1
  end
  let c = c + 1
end
.endc
.end
