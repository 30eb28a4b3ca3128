* Outputs that settle to X: a fight between rails and a gate that floats

.subckt case__fight A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt case__floating_gate A VGND VNB VPB VPWR Y
X0 VGND n1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR n1 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 n1 A n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
