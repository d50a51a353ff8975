* calstep_ldo start-up at 10 mA
.include $ROOT/benches/harness.spice

* supply and 10 mA load
vsupply vin 0 {vdd}
vmeter vout vload 0
bload vload 0 i=10m*tanh(v(vload)/0.2)

.control
save vout
tran 100p 2.5u

* stop without figures if the run ended early
if time[length(time)-1] lt 2.49u
  echo "run ended before 2.5 us, no figures"
  quit 1
end

* last exit from the 30 mV band after reset release
meas tran peak_v max v(vout) from=30n to=2.5u
meas tran last_low when v(vout)=1.37 cross=last
* no crossing of 1.43 V means no overshoot out of the band
let last_high = 0
meas tran last_high when v(vout)=1.43 cross=last
meas tran tail_min min v(vout) from=2u to=2.5u
meas tran tail_max max v(vout) from=2u to=2.5u
let last_exit = last_low + (last_high - last_low) * (last_high gt last_low)
* a tail outside the band has not settled
let unsettled = (tail_min lt 1.37) or (tail_max gt 1.43)
let settle_ns = (1 - unsettled) * (last_exit - 30n) * 1e9 + unsettled * 1e4
echo "peak_v = $&peak_v"
echo "settle_ns = $&settle_ns"
echo "tail_min_v = $&tail_min"
echo "tail_max_v = $&tail_max"
.endc
.end
