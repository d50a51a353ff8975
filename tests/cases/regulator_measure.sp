* regulator measurement known answer
.param vdd = 1.8
.param release_peak = 1.46 release_dip = 1.40 tail = 1.40
.param high_run = 3 low_run = 2 hole_first = 200 hole_last = 206
.param pattern = {high_run + low_run}

* corner probe and supply, 50 uA above the load in the window and 200 uA after it
btemp temp_probe 0 v=temper
vsupply vin 0 {vdd}
isupply vin 0 pwl(0 1m 0.45u 1m 0.46u 10.05m 1.5u 10.05m 1.52u 0.2m)

* start-up to 1.40 V, release excursion at 1.5 us and tail from 2.35 us
vbaseline baseline 0 pwl(0 0 30n 0 300n 1.40 1.5u 1.40 1.6u {release_peak} 1.7u 1.40
+ 1.8u {release_dip} 1.9u 1.40 2.3u 1.40 2.35u {tail} 2.5u {tail})

* square ripple of 10 mV peak to peak and zero mean over whole 100 ns periods,
* gated to the window from 0.5 us to 1.5 us
vripple ripple 0 pulse(-5m 5m 0.5u 1n 1n 49n 100n)
vgate gate 0 pwl(0 0 0.499u 0 0.5u 1 1.5u 1 1.501u 0)
bvout vout 0 v=v(baseline) + v(ripple)*v(gate)

* 10 mA load through the meter, released at 1.5 us
vmeter vout vload 0
iload vload 0 pwl(0 0 0.45u 0 0.46u 10m 1.5u 10m 1.52u 0)

* units from 30 to 45 with half duty, a mean of 37.5 from 0.5 us
vunits units 0 pulse(30 45 0.5u 1n 1n 49n 100n)

* Decision of cycle c, set 1 ns after its clock edge at 2.55 ns + c x 5 ns, is
* high for the first high_run cycles of each pattern, low from hole_first to
* hole_last, and high outside the cycles 99 to 298 that are read.
* A sum inside braces is pasted into a B source without parentheses, so the
* pattern length is its own parameter. The cycle count sits half way between
* integers, because floor turns the rounding error of a node voltage into a
* whole cycle.
bcycle cycle_count 0 v=floor((time - 3.55n)/5n) + 0.5
bphase cycle_phase 0 v=v(cycle_count) - {pattern}*floor(v(cycle_count)/{pattern})
bdec dec 0 v={vdd}*((v(cycle_count) < 99 || v(cycle_count) > 299) ? 1 :
+ ((v(cycle_count) > {hole_first} && v(cycle_count) < {hole_last} + 1) ? 0 : (v(cycle_phase) < {high_run} ? 1 : 0)))

.control
set noaskquit
set num_threads=1
save vout dec units i(vsupply) i(vmeter) temp_probe vin
.endc
.end
