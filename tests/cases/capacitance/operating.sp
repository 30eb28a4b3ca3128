* capacitances of the kit device from its BSIM4 operating point
* the tt section of the kit library
{{MODELS}}
.temp 27
xdut d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
vd d 0 {{DRAIN}}
vg g 0 {{GATE}}
vs s 0 0
vb b 0 0

.control
set numdgt=12
op
* BSIM4 reports the intrinsic cgd, cgs, cdb and csb as dQ_k/dV_j, so each
* is negated; the constant overlaps and the junctions are added
let lacet_cgg = @m.xdut.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.msky130_fd_pr__nfet_01v8[cgbo]
let lacet_cgd = -@m.xdut.msky130_fd_pr__nfet_01v8[cgd] + @m.xdut.msky130_fd_pr__nfet_01v8[cgdo]
let lacet_cgs = -@m.xdut.msky130_fd_pr__nfet_01v8[cgs] + @m.xdut.msky130_fd_pr__nfet_01v8[cgso]
let lacet_cdb = -@m.xdut.msky130_fd_pr__nfet_01v8[cdb] + @m.xdut.msky130_fd_pr__nfet_01v8[capbd]
let lacet_csb = -@m.xdut.msky130_fd_pr__nfet_01v8[csb] + @m.xdut.msky130_fd_pr__nfet_01v8[capbs]
print lacet_cgg lacet_cgd lacet_cgs lacet_cdb lacet_csb
.endc
.end
