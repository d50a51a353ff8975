* calstep_ldo trim range at codes -15 and +15
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trim.spice
.include $ROOT/circuits/srlatch.spice

* supply
vin VIN 0 {vdd}

* clock, 200 MHz through kit buffers, first rise at 0.25 ns
vclk clk_src 0 pulse(0 {vdd} 0.1n 100p 100p 2.4n 5n)
xclk1 clk_src 0 0 VIN VIN clk_b sky130_fd_sc_hd__inv_2
xclk2 clk_b 0 0 VIN VIN CLK sky130_fd_sc_hd__inv_4

* reference through its 1 kOhm source, output from a source
vref vref_src 0 0.7
rref vref_src VREF 1k
vout VOUT 0 1.4

* trim code through 1 kOhm pad drivers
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

* The trip point is the VFB - VREFI at which DEC changes, DEC = 1 below it,
* and is read as the offset testbench reads it: DEC 0.6 ns after the second
* evaluation of a run from the operating point. Each end of the range is
* bisected over +/-51.2 mV to 0.1 mV. A trip point at either end of that span
* was not found and voids both figures.
.control
set noaskquit
save dec vin vfb vout vrefi

* divider ratio and reference at the operating point
op
let ratio_now = v(vfb)/v(vout)
let vrefi_now = v(vrefi)
let vdd_now = v(vin)
set ratio = $&ratio_now
set vrefi = $&vrefi_now
set vdd_now = $&vdd_now
setplot const
destroy all

let span = 51.2m
let resolution = 0.1m
let trips = vector(2)
let void = 0
let index = 0
while index lt 2

  * set code -15 (TRIM4 and every magnitude bit high) or +15
  let sign = index eq 0
  alter vt4 dc = $vdd_now*sign
  alter vt3 dc = $vdd_now
  alter vt2 dc = $vdd_now
  alter vt1 dc = $vdd_now
  alter vt0 dc = $vdd_now

  * bisect on DEC at the end of the run
  let low = -span
  let high = span
  while high - low gt resolution*1.001
    let mid = (low + high)/2
    let vset = ($vrefi + mid)/$ratio
    alter vout dc = vset
    tran 20p 8.3n 0 100p
    let last = length(v(dec)) - 1
    if last lt 1
      echo "no transient result, no figures"
      quit 1
    end
    let q_now = v(dec)[last] gt $vdd_now/2
    set q_set = $&q_now
    setplot const
    destroy all
    if $q_set = 1
      let low = mid
    else
      let high = mid
    end
  end

  let trips[index] = (low + high)/2
  if (low lt -span + resolution/4) or (high gt span - resolution/4)
    let void = 1
  end
  let code = 15 - 30*sign
  let trip_mv = trips[index]*1000
  echo code $&code trip $&trip_mv mV
  let index = index + 1
end

* report, a trip point at the end of its span voids both figures
if void
  echo "trip point outside the search span, no figures"
else
  let range_low_mv = trips[0]*1000
  let range_high_mv = trips[1]*1000
  echo range_low_mv = $&range_low_mv
  echo range_high_mv = $&range_high_mv
end
.endc
.end
