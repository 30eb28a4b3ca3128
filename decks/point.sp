* the ACM device of the fitted set at one bias, every voltage referred to the bulk
N1 d g s b acm_card
.model acm_card acm {{CARD}}
vd d 0 {{DRAIN}}
vg g 0 {{GATE}}
vs s 0 {{SOURCE}}
vb b 0 0

.control
pre_osdi '{{OSDI}}'
set numdgt=15
let omega = 2 * pi * {{FREQUENCY}}

* the drain branch current and the device's own capacitances at the operating point
op
let lacet_ivd = i(vd)
let lacet_op_cgg = @n1[cgg]
let lacet_op_cgd = @n1[cgd]
let lacet_op_cgs = @n1[cgs]
print lacet_ivd lacet_op_cgg lacet_op_cgd lacet_op_cgs
destroy all

* one small-signal source at a time; the gate current into the device is
* minus its source's branch current
alter vg ac = 1
ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
let lacet_cgg = -imag(i(vg)) / omega
print lacet_cgg
destroy all
alter vg ac = 0
alter vd ac = 1
ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
let lacet_cgd = imag(i(vg)) / omega
print lacet_cgd
destroy all
alter vd ac = 0
alter vs ac = 1
ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
let lacet_cgs = imag(i(vg)) / omega
print lacet_cgs
.endc
.end
