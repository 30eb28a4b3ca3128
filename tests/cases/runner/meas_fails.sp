* divider whose output never reaches 0.9 V
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
set numdgt=12
tran 1n 10n
meas tran lacet_t when v(b)=0.9
print lacet_t
.endc
.end
