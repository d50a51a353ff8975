* calstep_ldo comparator decision time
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

* reference through its 1 kOhm source, output from a source
vref vref_src 0 0.7
rref vref_src VREF 1k
vout VOUT 0 1.4

* trim code 0 through 1 kOhm pad drivers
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

* Decision time is CLK at the comparator pin to the falling output, both at
* half VIN, in the third cycle. The overdrive is VFB - VREFI at DC, negative
* (VOUT low, OUTN falls) and positive (OUTP falls), at 5 mV and 1 mV.
.control
set noaskquit
save clk outp outn vin vfb vout vrefi

* divider ratio at the corner
op
let ratio_now = v(vfb)/v(vout)
let vrefi_now = v(vrefi)
let half_now = v(vin)/2
set ratio = $&ratio_now
set vrefi = $&vrefi_now
set half = $&half_now
setplot const
destroy all

let overdrive = vector(4)
let overdrive[0] = -0.005
let overdrive[1] = 0.005
let overdrive[2] = -0.001
let overdrive[3] = 0.001
let delay = vector(4)
let k = 0
while k lt 4
  let vset = ($vrefi + overdrive[k])/$ratio
  alter vout dc = vset
  tran 5p 17n

  * stop without figures when a crossing is missing
  let t_clk = -1
  meas tran t_clk when v(clk)=$half rise=3
  if t_clk lt 0
    echo "no third CLK edge, no figures"
    quit 1
  end
  set t_clk = $&t_clk
  let t_out = -1
  if overdrive[k] lt 0
    meas tran t_out when v(outn)=$half fall=1 td=$t_clk
  else
    meas tran t_out when v(outp)=$half fall=1 td=$t_clk
  end
  if t_out lt 0
    echo "no output decision, no figures"
    quit 1
  end
  let delay_now = (t_out - t_clk)*1e9
  set delay_now = $&delay_now
  setplot const
  destroy all
  let delay[k] = $delay_now
  let overdrive_mv = overdrive[k]*1000
  echo overdrive $&overdrive_mv mV, decision $delay_now ns
  let k = k + 1
end

* report the slower sign
let decision_ns = delay[0]
if delay[1] gt decision_ns
  let decision_ns = delay[1]
end
let decision_1mv_ns = delay[2]
if delay[3] gt decision_1mv_ns
  let decision_1mv_ns = delay[3]
end
let decision_low_ns = delay[0]
let decision_high_ns = delay[1]
echo decision_ns = $&decision_ns
echo decision_1mv_ns = $&decision_1mv_ns
echo decision_low_ns = $&decision_low_ns
echo decision_high_ns = $&decision_high_ns
.endc
.end
