.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q CLK VGND VNB ebpulse_no_such_model w=420000u l=150000u
X1 Q RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
