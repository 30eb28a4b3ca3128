* divider that echoes a hexadecimal value
v1 a 0 1
r1 a b 1k
r2 b 0 1k

.control
set numdgt=12
op
echo lacet_x = 0x10
.endc
.end
