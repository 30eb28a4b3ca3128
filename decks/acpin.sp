* the tt section of the kit library
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option {{OPTIONS}}

* supplies and static inputs
vpwr vpwr 0 {{VDD}}
vgnd vgnd 0 0
{{STATIC}}

* biased input with a small signal, and load
vin {{PIN}} 0 dc 0 ac 1
xdut {{PORTS}} {{CELL}}
cload {{OUT}} 0 {{LOAD}}

.control
set numdgt=12
compose biases values {{BIASES}}
let points = length(biases)
let k = 0
while k lt points
  alter vin dc = biases[k]
  ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
  let lacet_capacitance_$&k = abs(imag(i(vin))) / (2 * pi * {{FREQUENCY}})
  print lacet_capacitance_$&k
  destroy all
  let k = k + 1
end
.endc
.end
