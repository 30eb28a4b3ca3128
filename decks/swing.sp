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
* each path starts every node at a value and moves it by a step per point,
* all written positive because compose reads a value after a minus sign as
* a difference; the channel sign is applied to the sums below
compose counts values {{COUNTS}}
compose gate_start values {{GATE_START}}
compose gate_step values {{GATE_STEP}}
compose drain_start values {{DRAIN_START}}
compose drain_step values {{DRAIN_STEP}}
compose source_start values {{SOURCE_START}}
compose source_step values {{SOURCE_STEP}}
* 1 for the terminal that a path drives with its small signal, else 0
compose drive_gate values {{DRIVE_GATE}}
compose drive_drain values {{DRIVE_DRAIN}}
let omega = 2 * pi * {{FREQUENCY}}
let paths = {{PATHS}}
let c = 0
let n = 0
while c lt paths
  alter vg ac = drive_gate[c]
  alter vd ac = drive_drain[c]
  let j = 0
  while j lt counts[c]
    alter vg dc = {{SIGN}} * (gate_start[c] + j * gate_step[c])
    alter vd dc = {{SIGN}} * (drain_start[c] + j * drain_step[c])
    alter vs dc = {{SIGN}} * (source_start[c] + j * source_step[c])
    op
    let lacet_vg_$&n = v(g)
    let lacet_vd_$&n = v(d)
    let lacet_vs_$&n = v(s)
    print lacet_vg_$&n lacet_vd_$&n lacet_vs_$&n
    destroy all

* the driven terminal's current into the device is minus its source's
* branch current
    ac lin 1 {{FREQUENCY}} {{FREQUENCY}}
    let lacet_capacitance_$&n = -imag(drive_gate[c] * i(vg) + drive_drain[c] * i(vd)) / omega
    print lacet_capacitance_$&n
    destroy all
    let j = j + 1
    let n = n + 1
  end
  let c = c + 1
end
.endc
.end
