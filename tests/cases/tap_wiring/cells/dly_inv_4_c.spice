* dly_inv_4_c, by hand: Y holds 0.2 + 0.5 + 0.3 = 1.0 fF, A holds 0.2 + 0.1 = 0.3 fF
.subckt dly_inv_4_c A Y VPWR VGND VPB VNB
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw0 A Y 2e-16
Cw1 Y VGND 5e-16
Cw2 VPWR Y 3e-16
Cw3 A VGND 1e-16
.ends dly_inv_4_c
