* strike regulator measurement known answer
.param high_at = 920n low_at = 5690n dip_at = 1020n spike = 5m

* ripple from 1.398 V to 1.402 V, 20 ns period
vripple ripple 0 pulse(1.398 1.402 0 8n 8n 2n 20n)

* 1 mV rise in one calm window and 1 mV fall in another, an envelope of 1.397 V to 1.403 V
vhigh high ripple pwl(0 0 {high_at} 0 {high_at+2n} 1m {high_at+48n} 1m {high_at+50n} 0)
vlow low high pwl(0 0 {low_at} 0 {low_at+2n} -1m {low_at+48n} -1m {low_at+50n} 0)

* 10 mV dip after one strike
vdip dip low pwl(0 0 {dip_at} 0 {dip_at+2n} -10m {dip_at+58n} -10m {dip_at+60n} 0)

* rise after strike 11
vspike vout dip pwl(0 0 3300n 0 3302n {spike} 3358n {spike} 3360n 0)

.control
save vout
tran 100p 5898n
.endc
.end
