* calstep_ldo trim step capacitance
.include $ROOT/circuits/trim.spice

* supply
vin VIN 0 {vdd}

* internal nodes held at their integration level, XP carries the test signal
vxp XP 0 dc {vdd - 0.5} ac 1
vxn XN 0 dc {vdd - 0.5} ac 1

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

xtrim VIN 0 XP XN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim

* Each code is an operating point and one small-signal point at 1 MHz. The
* capacitance on a node is the susceptance of its source over 2 pi f. Codes:
* 0, -1 (TRIM4 and TRIM0 high), -15 (TRIM4 and all magnitude bits high) and
* +1 (TRIM0 alone, which loads XN).
.control
set noaskquit
save i(vxp) i(vxn) vin

op
let vdd_now = v(vin)
set vdd_now = $&vdd_now
setplot const
destroy all

let cxp = vector(4)
let cxn = vector(4)
let k = 0
while k lt 4
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  if k = 1
    alter vt4 dc = $vdd_now
    alter vt0 dc = $vdd_now
  end
  if k = 2
    alter vt4 dc = $vdd_now
    alter vt3 dc = $vdd_now
    alter vt2 dc = $vdd_now
    alter vt1 dc = $vdd_now
    alter vt0 dc = $vdd_now
  end
  if k = 3
    alter vt0 dc = $vdd_now
  end
  ac lin 1 1meg 1meg

  * stop without figures when the analysis gave nothing
  if length(i(vxp)) lt 1
    echo "no small-signal result, no figures"
    quit 1
  end
  let cxp_now = -imag(i(vxp))/(2*pi*1e6)*1e15
  let cxn_now = -imag(i(vxn))/(2*pi*1e6)*1e15
  set cxp_now = $&cxp_now
  set cxn_now = $&cxn_now
  setplot const
  destroy all
  let cxp[k] = $cxp_now
  let cxn[k] = $cxn_now
  echo code job $&k, XP $cxp_now fF, XN $cxn_now fF
  let k = k + 1
end

* a node with no capacitance means the source is not on it
if cxp[0] le 0
  echo "no capacitance on XP, no figures"
  quit 1
end
let step_ff = cxp[1] - cxp[0]
let full_scale_ff = cxp[2] - cxp[0]
let step_xn_ff = cxn[3] - cxn[0]
echo step_ff = $&step_ff
echo full_scale_ff = $&full_scale_ff
echo step_xn_ff = $&step_xn_ff
.endc
.end
