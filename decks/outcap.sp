* the tt section of the kit library
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option {{OPTIONS}}

* supplies and static inputs that turn the driver off
vpwr vpwr 0 {{VDD}}
vgnd vgnd 0 0
{{STATIC}}

* output ramped by a source
vout {{OUT}} 0 pwl(0 {{V0}} {{T0}} {{V0}} {{T1}} {{V1}})
xdut {{PORTS}} {{CELL}}

.control
set numdgt=12
tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
meas tran charge integ i(vout) from=0 to={{TSTOP}}
let lacet_capacitance = abs(charge) / {{VDD}}
print lacet_capacitance
.endc
.end
