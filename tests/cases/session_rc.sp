rc step for session tests, 1 kohm and 1 pF unless a point alters them
.param rval=1k cval=1p
vin in 0 pwl(0 0 10p 1)
r1 in out {rval}
c1 out 0 {cval}
.end
