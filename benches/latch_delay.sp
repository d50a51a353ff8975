* calstep_ldo SR latch delay
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/circuits/srlatch.spice

* supply
vin VIN 0 {vdd}

* inputs through kit inverters, RB low at 1 ns and 8 ns, SB low at 4 ns
vsb_src sb_src 0 pwl(0 0 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0)
vrb_src rb_src 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 8n 0 8.05n {vdd} 10n {vdd} 10.05n 0)
xsb sb_src 0 0 VIN VIN SB sky130_fd_sc_hd__inv_1
xrb rb_src 0 0 VIN VIN RB sky130_fd_sc_hd__inv_1

* device under test
xlatch VIN 0 SB RB Q QB srlatch

* DEC net: the six proportional pass units with their drivers, as drawn in
* the pass array, the controller port and the wires, into VOUT held at 1.40 V
vout VOUT 0 1.4
xdrive_p0 gate0 Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n0 gate0 Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit0 VOUT gate0 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate0 gate0 0 2f
xdrive_p1 gate1 Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n1 gate1 Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit1 VOUT gate1 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate1 gate1 0 2f
xdrive_p2 gate2 Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n2 gate2 Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit2 VOUT gate2 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate2 gate2 0 2f
xdrive_p3 gate3 Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n3 gate3 Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit3 VOUT gate3 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate3 gate3 0 2f
xdrive_p4 gate4 Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n4 gate4 Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit4 VOUT gate4 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate4 gate4 0 2f
xdrive_p5 gate5 Q VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n5 gate5 Q 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xunit5 VOUT gate5 VIN VIN sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
cw_gate5 gate5 0 2f
* controller DEC port, one clkdlybuf4s15_1 ahead of the capture flops in the
* routed controller, 2.2 fF at tt, and 1.1 fF of routed wire
cflop Q 0 3.3f
cw_dec Q 0 20f
* the pass array's own DEC wire
cw_dec_array Q 0 15f

* The first RB pulse sets the state, since the operating point leaves the
* latch undecided. Set delay is SB falling to Q rising, reset delay RB
* falling to QB rising, both at half VIN.
.control
set noaskquit
save sb rb q qb vin
tran 2p 12n

let half = v(vin)[0]/2
set half = $&half

* stop without figures when a crossing is missing
let t_sb = -1
let t_q = -1
let t_rb = -1
let t_qb = -1
meas tran t_sb when v(sb)=$half fall=1 td=3n
meas tran t_rb when v(rb)=$half fall=1 td=7n
if t_sb lt 0
  echo "no SB edge, no figures"
  quit 1
end
if t_rb lt 0
  echo "no RB edge, no figures"
  quit 1
end
set t_sb = $&t_sb
set t_rb = $&t_rb
meas tran t_q when v(q)=$half rise=1 td=$t_sb
meas tran t_qb when v(qb)=$half rise=1 td=$t_rb
if t_q lt 0
  echo "Q did not rise after SB, no figures"
  quit 1
end
if t_qb lt 0
  echo "QB did not rise after RB, no figures"
  quit 1
end
let set_ns = (t_q - t_sb)*1e9
let reset_ns = (t_qb - t_rb)*1e9
echo set_ns = $&set_ns
echo reset_ns = $&reset_ns

* DEC edge out of the latch, 20 to 80 %
let low_now = 0.2*v(vin)[0]
let high_now = 0.8*v(vin)[0]
set low_level = $&low_now
set high_level = $&high_now
let q_start = -1
let q_end = -1
meas tran q_start when v(q)=$low_level rise=1 td=$t_sb
meas tran q_end when v(q)=$high_level rise=1 td=$t_sb
if (q_start lt 0) or (q_end lt q_start)
  echo "no Q slew after SB, no figures"
  quit 1
end
let set_slew_ns = (q_end - q_start)*1e9
echo set_slew_ns = $&set_slew_ns

* shortest set pulse
* Each trial clears the latch with RB low from 1 to 2 ns, drops SB at 3 ns for
* the trial width and reads Q and QB about 3 ns after SB has returned high. The
* width is bisected on the source and reported as SB low at half VIN for the
* narrowest pulse that set the latch. The widest trial must set and the
* narrowest, a bare 50 ps ramp up and down, must not, or there is no figure.
let vdd_now = v(vin)[0]
set vdd_now = $&vdd_now
setplot const
let narrow = 0
let wide = 1.5e-9
let width = wide
let shortest = -1
let k = 0
while k lt 12

  * pick the trial width
  let width = wide
  if k eq 1
    let width = narrow
  end
  if k gt 1
    let width = (narrow + wide)/2
  end
  let time_now = 3.05e-9 + width
  set source_fall = $&time_now
  let time_now = 3.1e-9 + width
  set source_low = $&time_now
  let time_now = 6e-9 + width
  set read_at = $&time_now
  let width_ps = width*1e12
  set width_ps = $&width_ps
  alter @vsb_src[pwl] = [ 0 0 3n 0 3.05n $vdd_now $source_fall $vdd_now $source_low 0 ]
  tran 2p $read_at

  * read the state and time the pulse that set it
  let flipped = (v(q)[length(time)-1] gt $half) and (v(qb)[length(time)-1] lt $half)
  set flipped = $&flipped
  if $flipped = 1
    let sb_down = -1
    let sb_up = -1
    meas tran sb_down when v(sb)=$half fall=1 td=2.5n
    meas tran sb_up when v(sb)=$half rise=1 td=2.5n
    if (sb_down lt 0) or (sb_up lt sb_down)
      echo "the latch set without a timed SB pulse, no figures"
      quit 1
    end
    let sb_width = (sb_up - sb_down)*1e9
    set sb_width = $&sb_width
    echo trial $&k from a $width_ps ps source: SB low for $sb_width ns and set
  else
    echo trial $&k from a $width_ps ps source: not set
  end
  setplot const
  destroy all

  * keep the bracket
  if k eq 0
    if $flipped = 0
      echo "a 1.5 ns pulse did not set the latch, no figures"
      quit 1
    end
  end
  if k eq 1
    if $flipped = 1
      echo "the narrowest pulse set the latch, no figures"
      quit 1
    end
  end
  if $flipped = 1
    let shortest = $sb_width
    let wide = width
  else
    let narrow = width
  end
  let k = k + 1
end
echo min_set_pulse_ns = $&shortest
.endc
.end
