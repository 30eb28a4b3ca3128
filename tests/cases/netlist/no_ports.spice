* a subcircuit line with its ports cut off
.subckt case__noports
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
