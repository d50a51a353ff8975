* calstep_ldo regulator at 10 mA
.include $ROOT/benches/harness.spice

* supply and 10 mA load
* The sink follows tanh(VOUT/0.2 V) so that it stays a current above 1 V and
* lets VOUT start from 0 V.
vsupply vin 0 {vdd}
vmeter vout vload 0
bload vload 0 i=10m*tanh(v(vload)/0.2)

.control
save vout dec i(vsupply) i(vmeter)
tran 100p 4.5u

* stop without figures if the run ended early
if time[length(time)-1] lt 4.49u
  echo "run ended before 4.5 us, no figures"
  quit 1
end

* settled window of 3 us
meas tran mean_v avg v(vout) from=1.5u to=4.5u
meas tran vout_max max v(vout) from=1.5u to=4.5u
meas tran vout_min min v(vout) from=1.5u to=4.5u
meas tran supply_a avg i(vsupply) from=1.5u to=4.5u
meas tran load_a avg i(vmeter) from=1.5u to=4.5u

let ripple_mv = (vout_max - vout_min) * 1000
let supply_above_load_ua = (-supply_a - load_a) * 1e6
let load_ma = load_a * 1000
echo "mean_v = $&mean_v"
echo "ripple_mv = $&ripple_mv"
echo "supply_above_load_ua = $&supply_above_load_ua"
echo "load_ma = $&load_ma"

* limit cycles in the window, from DEC rising edges
* A rise counts only when the sample before it is inside the window too, so
* that DEC already high at 1.5 us is not taken for an edge.
linearize dec
let window = (time gt 1.5u) and (time lt 4.5u)
let high = (dec gt 0.8) * window
let count = length(high)
let rises = high[1,count-1] * (1 - high[0,count-2]) * window[0,count-2]
let limit_cycles = mean(rises) * (count - 1)
echo "limit_cycles = $&limit_cycles"
.endc
.end
