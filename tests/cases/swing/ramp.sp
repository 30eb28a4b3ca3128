* charge of the kit device from a slow ramp of one terminal
* the tt section of the kit library
{{MODELS}}
.temp {{TEMP}}
xdut d g s b sky130_fd_pr__{{FLAVOUR}} w={{W}} l={{L}}
vg g 0 pwl(0 {{GATE_START}} {{TIME}} {{GATE_END}})
vd d 0 pwl(0 {{DRAIN_START}} {{TIME}} {{DRAIN_END}})
vs s 0 0
vb b 0 0

.control
set numdgt=12
tran {{STEP}} {{TIME}}
* the charge into a terminal is minus the integral of its source's branch current
meas tran gate_integral integ i(vg) from=0 to={{TIME}}
meas tran drain_integral integ i(vd) from=0 to={{TIME}}
let lacet_gate = -gate_integral
let lacet_drain = -drain_integral
print lacet_gate lacet_drain
.endc
.end
