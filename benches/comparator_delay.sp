* calstep_ldo comparator decision time, comparator alone
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/comparator.spice

* supply
vin VIN 0 {vdd}

* clock, 200 MHz through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xclk1 clk_src 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 VIN VIN CLK sky130_fd_sc_hd__inv_4

* inputs through the divider's source impedance
* 37.5 um of res_high_po is half a divider leg, the 17.9 kOhm that VFB sees at
* tt, and the 31.1 um MIM equals both divider shunts in parallel.
vinp inp_src 0 0.7
vinn inn_src 0 0.7
xrinp inp_src INP 0 sky130_fd_pr__res_high_po w=0.69 l=37.5
xrinn inn_src INN 0 sky130_fd_pr__res_high_po w=0.69 l=37.5
xcinp INP 0 sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.1
xcinn INN 0 sky130_fd_pr__cap_mim_m3_1 w=31.1 l=31.1

* device under test
xcmp VIN 0 CLK INP INN OUTP OUTN XP XN comparator

* next stage, a kit NAND latch driven on its lower nfet inputs
xnand_q QB OUTN 0 0 VIN VIN Q sky130_fd_sc_hd__nand2_1
xnand_qb Q OUTP 0 0 VIN VIN QB sky130_fd_sc_hd__nand2_1

* Decision time is CLK at the comparator pin to the falling output, both at
* half VIN, in the third cycle. The overdrive is INP - INN about 0.70 V,
* positive (OUTN falls) and negative (OUTP falls).
.control
set noaskquit
save clk outp outn vin inp inn

* half supply at the corner
op
let half_now = v(vin)/2
set half = $&half_now
setplot const
destroy all

let overdrive = vector(2)
let overdrive[0] = 0.005
let overdrive[1] = -0.005
let delay = vector(2)
let k = 0
while k lt 2
  let vp = 0.7 + overdrive[k]/2
  let vn = 0.7 - overdrive[k]/2
  alter vinp dc = vp
  alter vinn dc = vn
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
  if overdrive[k] gt 0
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
let decision_outn_ns = delay[0]
let decision_outp_ns = delay[1]
echo decision_ns = $&decision_ns
echo decision_outn_ns = $&decision_outn_ns
echo decision_outp_ns = $&decision_outp_ns
.endc
.end
