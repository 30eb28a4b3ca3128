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
let omega = 2 * pi * {{FREQUENCY}}
let points = {{POINTS}}
let n = 0
while n lt points
  alter vg dc = {{SIGN}} * gates[n]
  alter vd dc = {{SIGN}} * drains[n]
  alter vs dc = {{SIGN}} * sources[n]
  op
  let lacet_vg_$&n = v(g)
  let lacet_vd_$&n = v(d)
  let lacet_vs_$&n = v(s)
  print lacet_vg_$&n lacet_vd_$&n lacet_vs_$&n
  destroy all

* one small-signal source at a time; a terminal's current into the device
* is minus its source's branch current
  alter vg ac = 1
  ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
  let lacet_cgg_$&n = -imag(i(vg)) / omega
  print lacet_cgg_$&n
  destroy all
  alter vg ac = 0
  alter vd ac = 1
  ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
  let lacet_cgd_$&n = imag(i(vg)) / omega
  print lacet_cgd_$&n
  destroy all
  alter vd ac = 0
  alter vs ac = 1
  ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
  let lacet_cgs_$&n = imag(i(vg)) / omega
  print lacet_cgs_$&n
  destroy all
  alter vs ac = 0
  alter vb ac = 1
  ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
  let lacet_cdb_$&n = imag(i(vd)) / omega
  let lacet_csb_$&n = imag(i(vs)) / omega
  print lacet_cdb_$&n lacet_csb_$&n
  destroy all
  alter vb ac = 0
  let n = n + 1
end
.endc
.end
