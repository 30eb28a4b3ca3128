* the tt section of the kit library
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option {{OPTIONS}}

* supplies and static inputs
vpwr vpwr 0 {{VDD}}
vgnd vgnd 0 0
{{STATIC}}

* driven input and load
vin {{PIN}} 0 pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})
xdut {{PORTS}} {{CELL}}
cload {{OUT}} 0 {{LOAD}}

.control
set numdgt=12
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran charge integ i(vin) from=0 to={{TSTOP}}
let final = v({{OUT}})[length(v({{OUT}})) - 1]
let lacet_capacitance = abs(charge) / {{VDD}}
let lacet_settled = {{SETTLED}}
print lacet_capacitance lacet_settled
.endc
.end
