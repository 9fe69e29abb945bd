* Path from a to y through two stages, whose second output stalls at 1.125 V
va a 0 pwl(0 0 100p 0 200p 1.8)
vb b 0 pwl(0 1.8 190p 1.8 250p 0)
vy y 0 pwl(0 0 240p 0 290p 1.125)

.control
tran 1p 600p
rusage trantime tranpoints rejected
meas tran p1_s1 trig v(a) val=0.9 rise=1 targ v(b) val=0.9 fall=1
meas tran p1_s1_begin find v(b) at=0
meas tran p1_s1_end find v(b) at=594p
meas tran p1_s2 trig v(b) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran p1_s2_begin find v(y) at=0
meas tran p1_s2_end find v(y) at=594p
meas tran p1_path trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
destroy all
.endc
.end
