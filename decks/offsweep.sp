* the tt section of the kit library
{{MODELS}}
.temp {{TEMP}}

* device with every voltage referred to the bulk
xdut d g s b sky130_fd_pr__{{FLAVOUR}} w={{W}} l={{L}}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

.control
set numdgt=12
* biases written positive because compose reads a value after a minus sign
* as a difference; the channel sign is applied below
compose gates values {{GATES}}
compose drains values {{DRAINS}}
compose sources values {{SOURCES}}
let points = {{POINTS}}
let n = 0
while n lt points
  alter vg dc = {{SIGN}} * gates[n]
  alter vd dc = {{SIGN}} * drains[n]
  alter vs dc = {{SIGN}} * sources[n]
  op

* print the biases as simulated and the source branch currents
  let lacet_vg_$&n = v(g)
  let lacet_vd_$&n = v(d)
  let lacet_vs_$&n = v(s)
  let lacet_ivd_$&n = i(vd)
  let lacet_ivs_$&n = i(vs)
  print lacet_vg_$&n lacet_vd_$&n lacet_vs_$&n lacet_ivd_$&n lacet_ivs_$&n
  destroy all
  let n = n + 1
end
.endc
.end
