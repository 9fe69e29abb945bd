* measures that cannot be met
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
tran 10p 2n
meas tran cf_0_0_0 trig v(a) val=0.5 rise=1 targ v(a) val=2 rise=1
meas tran sa_0_0_0 find v(a) at=1.5n
.endc
.end
