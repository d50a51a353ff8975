* calstep_ldo start-up and load release at no load
.include $ROOT/benches/harness.spice

* supply and a load of 0 mA, 10 mA from 1.5 us, 0 mA again from 2.5 us
vsupply vin 0 {vdd}
vprofile profile 0 pwl 0 0 1.5u 0 1.52u 10 2.5u 10 2.52u 0
vmeter vout vload 0
bload vload 0 i=1m*v(profile)*tanh(v(vload)/0.2)

.control
save vout
tran 100p 3.5u

* stop without figures if the run ended early
if time[length(time)-1] lt 3.49u
  echo "run ended before 3.5 us, no figures"
  quit 1
end

* start-up settling at no load
meas tran peak_v max v(vout) from=30n to=1.5u
meas tran startup_low when v(vout)=1.37 cross=last from=30n to=1.5u
let startup_high = 0
meas tran startup_high when v(vout)=1.43 cross=last from=30n to=1.5u
meas tran startup_tail_min min v(vout) from=1.2u to=1.5u
meas tran startup_tail_max max v(vout) from=1.2u to=1.5u
let startup_exit = startup_low + (startup_high - startup_low) * (startup_high gt startup_low)
let startup_bad = (startup_tail_min lt 1.37) or (startup_tail_max gt 1.43)
let startup_ns = (1 - startup_bad) * (startup_exit - 30n) * 1e9 + startup_bad * 1e4

* settling after release from 10 mA to no load
meas tran release_peak_v max v(vout) from=2.5u to=3.5u
let release_high = 2.5u
meas tran release_high when v(vout)=1.43 cross=last from=2.5u to=3.5u
let release_low = 2.5u
meas tran release_low when v(vout)=1.37 cross=last from=2.5u to=3.5u
meas tran release_tail_min min v(vout) from=3.2u to=3.5u
meas tran release_tail_max max v(vout) from=3.2u to=3.5u
let release_exit = release_low + (release_high - release_low) * (release_high gt release_low)
let release_bad = (release_tail_min lt 1.37) or (release_tail_max gt 1.43)
let release_ns = (1 - release_bad) * (release_exit - 2.5u) * 1e9 + release_bad * 1e4

echo "peak_v = $&peak_v"
echo "startup_ns = $&startup_ns"
echo "release_peak_v = $&release_peak_v"
echo "release_ns = $&release_ns"
.endc
.end
