* capacitances of the kit device from its BSIM4 operating point
.lib "{{MODELS}}" tt
.temp 27
xdut d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
vd d 0 1.8
vg g 0 0.9
vs s 0 0
vb b 0 0

.control
set numdgt=12
op
* the intrinsic values plus the constant overlaps; BSIM4 reports
* cgs as dQ_G/dV_S, so C_gs is its negative
let lacet_cgg = @m.xdut.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.msky130_fd_pr__nfet_01v8[cgbo]
let lacet_cgd = @m.xdut.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.msky130_fd_pr__nfet_01v8[cgdo]
let lacet_cgs = -@m.xdut.msky130_fd_pr__nfet_01v8[cgs] + @m.xdut.msky130_fd_pr__nfet_01v8[cgso]
print lacet_cgg lacet_cgd lacet_cgs
.endc
.end
