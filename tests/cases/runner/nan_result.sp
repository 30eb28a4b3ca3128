* divider whose result is minus infinity less minus infinity
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
set numdgt=12
op
let lacet_n = ln(0*v(b)) - ln(0*v(b))
print lacet_n
.endc
.end
