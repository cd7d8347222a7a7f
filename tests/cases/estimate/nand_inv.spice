.subckt sky130_fd_sc_hd__nandinv_1 A B VGND VNB VPB VPWR Z
X0 mid A stack VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 stack B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Z mid VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Z mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
