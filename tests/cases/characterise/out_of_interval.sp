* rc step, measure starts after the stop time
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n
.meas tran delay trig v(in) val=0.5 td=10n rise=1 targ v(out) val=0.5 rise=1
.end
