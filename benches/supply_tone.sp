* calstep_ldo supply tone rejection at 10 mA
.include $ROOT/benches/harness.spice

* supply with a 50 mV, 2 MHz tone from 1 us, and a 10 mA load
vsupply vin 0 dc {vdd} sin({vdd} 50m 2meg 1u)
vmeter vout vload 0
bload vload 0 i=10m*tanh(v(vload)/0.2)

.control
save vout vin
tran 100p 3u

* stop without figures if the run ended early
if time[length(time)-1] lt 2.99u
  echo "run ended before 3 us, no figures"
  quit 1
end

* project VIN and VOUT onto 2 MHz over four periods from 1 us
linearize vout vin
let window = (time ge 1u) and (time lt 3u)
let tone_phase = 2 * pi * 2meg * (time - 1u)
let vin_cos = mean((vin - mean(vin)) * cos(tone_phase) * window) / mean(window)
let vin_sin = mean((vin - mean(vin)) * sin(tone_phase) * window) / mean(window)
let vout_cos = mean((vout - mean(vout)) * cos(tone_phase) * window) / mean(window)
let vout_sin = mean((vout - mean(vout)) * sin(tone_phase) * window) / mean(window)
let tone_in_mv = 2000 * sqrt(vin_cos^2 + vin_sin^2)
let tone_out_mv = 2000 * sqrt(vout_cos^2 + vout_sin^2)
let rejection_db = 20 * log10(tone_in_mv / tone_out_mv)
echo "tone_in_mv = $&tone_in_mv"
echo "tone_out_mv = $&tone_out_mv"
echo "rejection_db = $&rejection_db"
.endc
.end
