* start-up measurement known answer
.param light = 0
.param peak = 1.46 dip = 1.40 tail = 1.40
.param light_peak = 1.47 light_dip = 1.40 light_tail = 1.40

* 10 mA start-up from reset release at 30 ns, overshoot, dip and tail from 850 ns
vmain main 0 pwl(0 0 30n 0 330n {peak} 530n {dip} 730n 1.40 800n 1.40 850n {tail} 1.3u {tail})

* no-load start-up, overshoot, dip and tail from 1.15 us
vlight light_start 0 pwl(0 0 30n 0 430n {light_peak} 630n {light_dip} 830n 1.40 1.1u 1.40
+ 1.15u {light_tail} 1.5u {light_tail})

* output of the run that light selects
bvout vout 0 v=(1 - {light})*v(main) + {light}*v(light_start)

* supply and corner probe
btemp temp_probe 0 v=temper
vsupply vin 0 1.8
vdec dec 0 0

.control
set noaskquit
set num_threads=1
save vout dec temp_probe vin
.endc
.end
