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
* a negative bias is written in parentheses, because compose reads a value
* after a bare minus sign as a difference; the channel sign is applied below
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

* print the biases as simulated and the device's own capacitances
  let lacet_vg_$&n = v(g)
  let lacet_vd_$&n = v(d)
  let lacet_vs_$&n = v(s)
  let lacet_cgg_$&n = @n1[cgg]
  let lacet_cgd_$&n = @n1[cgd]
  let lacet_cgs_$&n = @n1[cgs]
  let lacet_cdd_$&n = @n1[cdd]
  let lacet_cdg_$&n = @n1[cdg]
  let lacet_cdb_$&n = @n1[cdb]
  let lacet_css_$&n = @n1[css]
  let lacet_csg_$&n = @n1[csg]
  let lacet_csb_$&n = @n1[csb]
  print lacet_vg_$&n lacet_vd_$&n lacet_vs_$&n
  print lacet_cgg_$&n lacet_cgd_$&n lacet_cgs_$&n
  print lacet_cdd_$&n lacet_cdg_$&n lacet_cdb_$&n
  print lacet_css_$&n lacet_csg_$&n lacet_csb_$&n
  destroy all
  let n = n + 1
end
.endc
.end
