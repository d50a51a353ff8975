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

* DEC net, four pass-unit drivers, the controller flop pin and the wire
xload0 Q 0 0 VIN VIN load0 sky130_fd_sc_hd__inv_1
xload1 Q 0 0 VIN VIN load1 sky130_fd_sc_hd__inv_1
xload2 Q 0 0 VIN VIN load2 sky130_fd_sc_hd__inv_1
xload3 Q 0 0 VIN VIN load3 sky130_fd_sc_hd__inv_1
cflop Q 0 2f
cw_dec Q 0 20f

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
.endc
.end
