* divider whose alter names a source that the deck does not hold
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
set numdgt=12
op
alter vnone dc = 2
op
let lacet_vb = v(b)
print lacet_vb
.endc
.end
