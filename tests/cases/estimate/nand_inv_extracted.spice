.subckt sky130_fd_sc_hd__nandinv_1 A B VGND VNB VPB VPWR Z
X0 mid A stack VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15
X1 stack B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.169 ps=1.82 w=0.65 l=0.15
X2 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X3 VPWR B mid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X4 Z mid VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X5 Z mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
C0 A VNB 0.12f
C1 A mid 0.05f
C2 B VGND 0.3f
C3 mid VPWR 0.2f
C4 stack VNB 0.01f
C5 Z VGND 0.15f
C6 Z mid 0.04f
C7 VPWR VPB 0.25f
C8 VGND VNB 0.22f
.ends
