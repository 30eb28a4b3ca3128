* Lines that are not four-terminal transistors

.subckt case__resistor A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
R1 VPWR Y 10k
.ends

.subckt case__short_line A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt case__bad_width A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000q l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
