* calstep_ldo comparator strike window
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

* output 5 mV low at VFB for the first sweep, 5 mV high for the second
vout VOUT 0 pwl(0 1.39 604n 1.39 605n 1.41)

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

* strike timing
* Strike k lands (k + 0.5) x 62.5 ps ahead of the rising CLK edge of cycle
* 3k + 2, which is taken as 1.15 ns after the source edge, within 30 ps of the
* buffered edge at every corner. The edge of cycle 3k + 3, which captures the
* struck decision, and the clean edge of cycle 3k + 4 come before the next
* strike.
* Equal delays on both edges of an EXP source give 0.526 mA x (exp(-t/100p) -
* exp(-t/5p)), which is 50 fC. The second sweep starts 125 cycles later, 26 ns
* after VOUT has stepped up, which leaves the divider within 0.1 mV of its
* final ratio.
.param strike_peak = 0.526m
.param phase_step = 62.5p
.param sweep_offset = 625n
.func strike_time(k) {1.15n + 5n*(3*k + 2) - (k + 0.5)*phase_step}

* strikes on OUTP, which stays high while VOUT is low
istrike_outp0 OUTP 0 exp(0 {strike_peak} {strike_time(0)} 5p {strike_time(0)} 100p)
istrike_outp1 OUTP 0 exp(0 {strike_peak} {strike_time(1)} 5p {strike_time(1)} 100p)
istrike_outp2 OUTP 0 exp(0 {strike_peak} {strike_time(2)} 5p {strike_time(2)} 100p)
istrike_outp3 OUTP 0 exp(0 {strike_peak} {strike_time(3)} 5p {strike_time(3)} 100p)
istrike_outp4 OUTP 0 exp(0 {strike_peak} {strike_time(4)} 5p {strike_time(4)} 100p)
istrike_outp5 OUTP 0 exp(0 {strike_peak} {strike_time(5)} 5p {strike_time(5)} 100p)
istrike_outp6 OUTP 0 exp(0 {strike_peak} {strike_time(6)} 5p {strike_time(6)} 100p)
istrike_outp7 OUTP 0 exp(0 {strike_peak} {strike_time(7)} 5p {strike_time(7)} 100p)
istrike_outp8 OUTP 0 exp(0 {strike_peak} {strike_time(8)} 5p {strike_time(8)} 100p)
istrike_outp9 OUTP 0 exp(0 {strike_peak} {strike_time(9)} 5p {strike_time(9)} 100p)
istrike_outp10 OUTP 0 exp(0 {strike_peak} {strike_time(10)} 5p {strike_time(10)} 100p)
istrike_outp11 OUTP 0 exp(0 {strike_peak} {strike_time(11)} 5p {strike_time(11)} 100p)
istrike_outp12 OUTP 0 exp(0 {strike_peak} {strike_time(12)} 5p {strike_time(12)} 100p)
istrike_outp13 OUTP 0 exp(0 {strike_peak} {strike_time(13)} 5p {strike_time(13)} 100p)
istrike_outp14 OUTP 0 exp(0 {strike_peak} {strike_time(14)} 5p {strike_time(14)} 100p)
istrike_outp15 OUTP 0 exp(0 {strike_peak} {strike_time(15)} 5p {strike_time(15)} 100p)
istrike_outp16 OUTP 0 exp(0 {strike_peak} {strike_time(16)} 5p {strike_time(16)} 100p)
istrike_outp17 OUTP 0 exp(0 {strike_peak} {strike_time(17)} 5p {strike_time(17)} 100p)
istrike_outp18 OUTP 0 exp(0 {strike_peak} {strike_time(18)} 5p {strike_time(18)} 100p)
istrike_outp19 OUTP 0 exp(0 {strike_peak} {strike_time(19)} 5p {strike_time(19)} 100p)
istrike_outp20 OUTP 0 exp(0 {strike_peak} {strike_time(20)} 5p {strike_time(20)} 100p)
istrike_outp21 OUTP 0 exp(0 {strike_peak} {strike_time(21)} 5p {strike_time(21)} 100p)
istrike_outp22 OUTP 0 exp(0 {strike_peak} {strike_time(22)} 5p {strike_time(22)} 100p)
istrike_outp23 OUTP 0 exp(0 {strike_peak} {strike_time(23)} 5p {strike_time(23)} 100p)
istrike_outp24 OUTP 0 exp(0 {strike_peak} {strike_time(24)} 5p {strike_time(24)} 100p)
istrike_outp25 OUTP 0 exp(0 {strike_peak} {strike_time(25)} 5p {strike_time(25)} 100p)
istrike_outp26 OUTP 0 exp(0 {strike_peak} {strike_time(26)} 5p {strike_time(26)} 100p)
istrike_outp27 OUTP 0 exp(0 {strike_peak} {strike_time(27)} 5p {strike_time(27)} 100p)
istrike_outp28 OUTP 0 exp(0 {strike_peak} {strike_time(28)} 5p {strike_time(28)} 100p)
istrike_outp29 OUTP 0 exp(0 {strike_peak} {strike_time(29)} 5p {strike_time(29)} 100p)
istrike_outp30 OUTP 0 exp(0 {strike_peak} {strike_time(30)} 5p {strike_time(30)} 100p)
istrike_outp31 OUTP 0 exp(0 {strike_peak} {strike_time(31)} 5p {strike_time(31)} 100p)
istrike_outp32 OUTP 0 exp(0 {strike_peak} {strike_time(32)} 5p {strike_time(32)} 100p)
istrike_outp33 OUTP 0 exp(0 {strike_peak} {strike_time(33)} 5p {strike_time(33)} 100p)
istrike_outp34 OUTP 0 exp(0 {strike_peak} {strike_time(34)} 5p {strike_time(34)} 100p)
istrike_outp35 OUTP 0 exp(0 {strike_peak} {strike_time(35)} 5p {strike_time(35)} 100p)
istrike_outp36 OUTP 0 exp(0 {strike_peak} {strike_time(36)} 5p {strike_time(36)} 100p)
istrike_outp37 OUTP 0 exp(0 {strike_peak} {strike_time(37)} 5p {strike_time(37)} 100p)
istrike_outp38 OUTP 0 exp(0 {strike_peak} {strike_time(38)} 5p {strike_time(38)} 100p)
istrike_outp39 OUTP 0 exp(0 {strike_peak} {strike_time(39)} 5p {strike_time(39)} 100p)

* strikes on OUTN, which stays high while VOUT is high
istrike_outn0 OUTN 0 exp(0 {strike_peak} {strike_time(0) + sweep_offset} 5p {strike_time(0) + sweep_offset} 100p)
istrike_outn1 OUTN 0 exp(0 {strike_peak} {strike_time(1) + sweep_offset} 5p {strike_time(1) + sweep_offset} 100p)
istrike_outn2 OUTN 0 exp(0 {strike_peak} {strike_time(2) + sweep_offset} 5p {strike_time(2) + sweep_offset} 100p)
istrike_outn3 OUTN 0 exp(0 {strike_peak} {strike_time(3) + sweep_offset} 5p {strike_time(3) + sweep_offset} 100p)
istrike_outn4 OUTN 0 exp(0 {strike_peak} {strike_time(4) + sweep_offset} 5p {strike_time(4) + sweep_offset} 100p)
istrike_outn5 OUTN 0 exp(0 {strike_peak} {strike_time(5) + sweep_offset} 5p {strike_time(5) + sweep_offset} 100p)
istrike_outn6 OUTN 0 exp(0 {strike_peak} {strike_time(6) + sweep_offset} 5p {strike_time(6) + sweep_offset} 100p)
istrike_outn7 OUTN 0 exp(0 {strike_peak} {strike_time(7) + sweep_offset} 5p {strike_time(7) + sweep_offset} 100p)
istrike_outn8 OUTN 0 exp(0 {strike_peak} {strike_time(8) + sweep_offset} 5p {strike_time(8) + sweep_offset} 100p)
istrike_outn9 OUTN 0 exp(0 {strike_peak} {strike_time(9) + sweep_offset} 5p {strike_time(9) + sweep_offset} 100p)
istrike_outn10 OUTN 0 exp(0 {strike_peak} {strike_time(10) + sweep_offset} 5p {strike_time(10) + sweep_offset} 100p)
istrike_outn11 OUTN 0 exp(0 {strike_peak} {strike_time(11) + sweep_offset} 5p {strike_time(11) + sweep_offset} 100p)
istrike_outn12 OUTN 0 exp(0 {strike_peak} {strike_time(12) + sweep_offset} 5p {strike_time(12) + sweep_offset} 100p)
istrike_outn13 OUTN 0 exp(0 {strike_peak} {strike_time(13) + sweep_offset} 5p {strike_time(13) + sweep_offset} 100p)
istrike_outn14 OUTN 0 exp(0 {strike_peak} {strike_time(14) + sweep_offset} 5p {strike_time(14) + sweep_offset} 100p)
istrike_outn15 OUTN 0 exp(0 {strike_peak} {strike_time(15) + sweep_offset} 5p {strike_time(15) + sweep_offset} 100p)
istrike_outn16 OUTN 0 exp(0 {strike_peak} {strike_time(16) + sweep_offset} 5p {strike_time(16) + sweep_offset} 100p)
istrike_outn17 OUTN 0 exp(0 {strike_peak} {strike_time(17) + sweep_offset} 5p {strike_time(17) + sweep_offset} 100p)
istrike_outn18 OUTN 0 exp(0 {strike_peak} {strike_time(18) + sweep_offset} 5p {strike_time(18) + sweep_offset} 100p)
istrike_outn19 OUTN 0 exp(0 {strike_peak} {strike_time(19) + sweep_offset} 5p {strike_time(19) + sweep_offset} 100p)
istrike_outn20 OUTN 0 exp(0 {strike_peak} {strike_time(20) + sweep_offset} 5p {strike_time(20) + sweep_offset} 100p)
istrike_outn21 OUTN 0 exp(0 {strike_peak} {strike_time(21) + sweep_offset} 5p {strike_time(21) + sweep_offset} 100p)
istrike_outn22 OUTN 0 exp(0 {strike_peak} {strike_time(22) + sweep_offset} 5p {strike_time(22) + sweep_offset} 100p)
istrike_outn23 OUTN 0 exp(0 {strike_peak} {strike_time(23) + sweep_offset} 5p {strike_time(23) + sweep_offset} 100p)
istrike_outn24 OUTN 0 exp(0 {strike_peak} {strike_time(24) + sweep_offset} 5p {strike_time(24) + sweep_offset} 100p)
istrike_outn25 OUTN 0 exp(0 {strike_peak} {strike_time(25) + sweep_offset} 5p {strike_time(25) + sweep_offset} 100p)
istrike_outn26 OUTN 0 exp(0 {strike_peak} {strike_time(26) + sweep_offset} 5p {strike_time(26) + sweep_offset} 100p)
istrike_outn27 OUTN 0 exp(0 {strike_peak} {strike_time(27) + sweep_offset} 5p {strike_time(27) + sweep_offset} 100p)
istrike_outn28 OUTN 0 exp(0 {strike_peak} {strike_time(28) + sweep_offset} 5p {strike_time(28) + sweep_offset} 100p)
istrike_outn29 OUTN 0 exp(0 {strike_peak} {strike_time(29) + sweep_offset} 5p {strike_time(29) + sweep_offset} 100p)
istrike_outn30 OUTN 0 exp(0 {strike_peak} {strike_time(30) + sweep_offset} 5p {strike_time(30) + sweep_offset} 100p)
istrike_outn31 OUTN 0 exp(0 {strike_peak} {strike_time(31) + sweep_offset} 5p {strike_time(31) + sweep_offset} 100p)
istrike_outn32 OUTN 0 exp(0 {strike_peak} {strike_time(32) + sweep_offset} 5p {strike_time(32) + sweep_offset} 100p)
istrike_outn33 OUTN 0 exp(0 {strike_peak} {strike_time(33) + sweep_offset} 5p {strike_time(33) + sweep_offset} 100p)
istrike_outn34 OUTN 0 exp(0 {strike_peak} {strike_time(34) + sweep_offset} 5p {strike_time(34) + sweep_offset} 100p)
istrike_outn35 OUTN 0 exp(0 {strike_peak} {strike_time(35) + sweep_offset} 5p {strike_time(35) + sweep_offset} 100p)
istrike_outn36 OUTN 0 exp(0 {strike_peak} {strike_time(36) + sweep_offset} 5p {strike_time(36) + sweep_offset} 100p)
istrike_outn37 OUTN 0 exp(0 {strike_peak} {strike_time(37) + sweep_offset} 5p {strike_time(37) + sweep_offset} 100p)
istrike_outn38 OUTN 0 exp(0 {strike_peak} {strike_time(38) + sweep_offset} 5p {strike_time(38) + sweep_offset} 100p)
istrike_outn39 OUTN 0 exp(0 {strike_peak} {strike_time(39) + sweep_offset} 5p {strike_time(39) + sweep_offset} 100p)

* A phase is sensitive when DEC is wrong at the rising CLK edge that ends its
* precharge or at the next rising edge, where the controller captures the
* decision of the struck cycle. DEC is read at that capture edge and not at the
* falling edge between, because at ss a late wrong decision still reaches DEC
* after the falling edge. DEC must be right at the rising edge before every
* strike, or the run gives no figures. DEC is high in the first sweep and low
* in the second.
.control
set noaskquit
save clk dec vin
tran 5p 1237n 0 20p

* stop without figures if the run ended early
if time[length(time)-1] lt 1236n
  echo "run ended before 1237 ns, no figures"
  quit 1
end

let half_now = v(vin)[0]/2
set half = $&half_now

* stop without figures when a clock edge or DEC is missing
let t_rise = -1
meas tran t_rise when v(clk)=$half rise=1
if t_rise lt 0
  echo "no CLK edge, no figures"
  quit 1
end
set t_rise = $&t_rise
let dec_points = 0
let dec_points = length(dec)
if dec_points lt 2
  echo "no DEC waveform, no figures"
  quit 1
end
linearize dec
let half_now = $half
let sensitive = vector(2)*0
let clean = 1

* count the sensitive phases of each sweep
let sweep = 0
while sweep lt 2
  let k = 0
  while k lt 40
    let cycle = 3*k + 2 + 125*sweep
    let i_before = floor(($t_rise + (cycle - 1)*5n)/5p + 0.5)
    let i_rise = floor(($t_rise + cycle*5n)/5p + 0.5)
    let i_capture = floor(($t_rise + (cycle + 1)*5n)/5p + 0.5)
    let wrong_before = (1 - sweep)*(dec[i_before] lt half_now) + sweep*(dec[i_before] gt half_now)
    let at_rise = (1 - sweep)*(dec[i_rise] lt half_now) + sweep*(dec[i_rise] gt half_now)
    let at_capture = (1 - sweep)*(dec[i_capture] lt half_now) + sweep*(dec[i_capture] gt half_now)
    if wrong_before
      let clean = 0
    end
    if at_rise or at_capture
      let sensitive[sweep] = sensitive[sweep] + 1
      let phase_ps = (k + 0.5)*62.5 + ($t_rise - 1.15n)*1e12
      echo sweep $&sweep sensitive phase $&phase_ps ps before the rising edge, wrong at rise $&at_rise, at capture $&at_capture
    end
    let k = k + 1
  end
  let sweep = sweep + 1
end

* report the worse polarity
if clean
  let window_low_pct = sensitive[0]/40*100
  let window_high_pct = sensitive[1]/40*100
  let window_pct = window_low_pct
  if window_high_pct gt window_low_pct
    let window_pct = window_high_pct
  end
  let sensitive_low = sensitive[0]
  let sensitive_high = sensitive[1]
  echo "window_pct = $&window_pct"
  echo "window_low_pct = $&window_low_pct"
  echo "window_high_pct = $&window_high_pct"
  echo "sensitive_low_phases = $&sensitive_low"
  echo "sensitive_high_phases = $&sensitive_high"
else
  echo DEC was wrong in a clean cycle, no figures
end
.endc
.end
