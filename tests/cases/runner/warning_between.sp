* divider whose control block prints a warning between two results
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
set numdgt=12
op
let lacet_first = v(b)
print lacet_first
compose five values 1 2 3 4 5
let part = five[2,6]
let lacet_second = v(a)
print lacet_second
.endc
.end
