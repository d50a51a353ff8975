* startup measurement known answer
.param peak = 1.46 dip = 1.40 tail = 1.40

* ramp from reset release at 30 ns, then overshoot, dip and tail
vramp vout 0 pwl(0 0 30n 0 330n {peak} 530n {dip} 730n 1.40 2u 1.40 2.2u {tail} 2.5u {tail})

.control
save vout
tran 100p 2.5u
.endc
.end
