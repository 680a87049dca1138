* rc bench for the session tests
vin in 0 pwl(0 0 1 0)
r1 in out 1k
c1 out 0 1p
.end
