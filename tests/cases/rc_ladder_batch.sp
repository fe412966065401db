two-section RC ladder, batch
v1 a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 1p
r2 b c 1k
c2 c 0 1p
.tran 10p 20n
.control
run
meas tran c_end find v(c) at=20n
.endc
.end
