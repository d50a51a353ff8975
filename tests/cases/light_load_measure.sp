* light load measurement known answer
.param peak = 1.46 dip = 1.40 release_peak = 1.47 release_dip = 1.40

* start-up ramp from 30 ns, then overshoot and dip
* release at 2.5 us, then overshoot and dip
vramp vout 0 pwl(0 0 30n 0 330n {peak} 530n {dip} 730n 1.40 2.5u 1.40
+ 2.6u {release_peak} 2.8u {release_dip} 3u 1.40 3.5u 1.40)

.control
save vout
tran 100p 3.5u
.endc
.end
