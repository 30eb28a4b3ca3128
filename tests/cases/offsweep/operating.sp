* one operating point of a kit device, biases given as ngspice applies them
* the tt section of the kit library
{{MODELS}}
.temp {{TEMP}}
xdut d g s b sky130_fd_pr__{{FLAVOUR}} w={{W}} l={{L}}
vd d 0 {{DRAIN}}
vg g 0 {{GATE}}
vs s 0 {{SOURCE}}
vb b 0 0

.control
set numdgt=12
op
let lacet_ivd = i(vd)
let lacet_ivs = i(vs)
print lacet_ivd lacet_ivs
.endc
.end
