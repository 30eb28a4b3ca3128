* operating point of a fitted pfet_01v8_hvt from the ACM model library
.include build/models/sky130_acm_tt.spice
vdd vdd 0 1.8
vg g 0 0
vd d 0 0.9
N1 d g vdd vdd acm_pfet_01v8_hvt_l0p15_w1_t25

.control
pre_osdi build/osdi/acm.osdi
set numdgt=12
op
print i(vd)
.endc
.end
