* the tt section of the kit library
{{MODELS}}
{{INCLUDES}}
.temp {{TEMP}}
.option {{OPTIONS}}

* supplies and tied inputs
vpwr vpwr 0 {{VDD}}
vgnd vgnd 0 0
vhigh tie_high 0 {{VDD}}
vlow tie_low 0 0

* driven input, chain and load
vin in 0 pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})
{{INSTANCES}}
cload out 0 {{LOAD}}

.control
set numdgt=12
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
let final = v(out)[length(v(out)) - 1]
meas tran delay trig v(in) val={{VIN_MID}} {{IN_EDGE}}=1 targ v(out) val={{VOUT_MID}} {{OUT_EDGE}}=LAST
let lacet_delay = delay
let lacet_settled = {{SETTLED}}
print lacet_delay lacet_settled
.endc
.end
