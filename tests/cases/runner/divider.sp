* divider, 1k over 1k
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
set numdgt=12
op
let lacet_vb = v(b)
print lacet_vb
.endc
.end
