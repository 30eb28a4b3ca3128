* the ACM device of the fitted set, every voltage referred to the bulk
N1 d g s b acm_card
.model acm_card acm {{CARD}}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

.control
pre_osdi '{{OSDI}}'
set numdgt=15
* each curve starts every node at a value and moves it by a step per point,
* all written positive because compose reads a value after a minus sign as
* a difference; the channel sign is applied to the sums below
compose counts values {{COUNTS}}
compose gate_start values {{GATE_START}}
compose gate_step values {{GATE_STEP}}
compose drain_start values {{DRAIN_START}}
compose drain_step values {{DRAIN_STEP}}
compose source_start values {{SOURCE_START}}
compose source_step values {{SOURCE_STEP}}
let curves = {{CURVES}}
let c = 0
let n = 0
while c lt curves
  let j = 0
  while j lt counts[c]
    let gate = {{SIGN}} * (gate_start[c] + j * gate_step[c])
    let drain = {{SIGN}} * (drain_start[c] + j * drain_step[c])
    let source = {{SIGN}} * (source_start[c] + j * source_step[c])
    alter vg dc = gate
    alter vd dc = drain
    alter vs dc = source
    op

* print the biases as simulated and the source branch currents
    let lacet_vg_$&n = v(g)
    let lacet_vd_$&n = v(d)
    let lacet_vs_$&n = v(s)
    let lacet_ivd_$&n = i(vd)
    let lacet_ivs_$&n = i(vs)
    print lacet_vg_$&n lacet_vd_$&n lacet_vs_$&n lacet_ivd_$&n lacet_ivs_$&n
    destroy all
    let j = j + 1
    let n = n + 1
  end
  let c = c + 1
end
.endc
.end
