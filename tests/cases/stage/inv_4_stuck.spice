* dly_inv_4 stand-in whose output is held at VGND by 1 ohm, so that no tap ever rises
.subckt dly_inv_4 A Y VPWR VGND VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
R0 Y VGND 1
.ends dly_inv_4
