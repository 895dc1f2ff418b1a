* stand-in for dly_inv_4: the devices of its slice, with no wiring
.subckt dly_inv_4 A Y VPWR VGND VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 as=0.58 pd=2.6 ps=4.58 w=2 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 as=0.58 pd=2.6 ps=4.58 w=2 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 as=0.377 pd=1.9 ps=3.18 w=1.3 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 as=0.377 pd=1.9 ps=3.18 w=1.3 l=0.15
C0 Y VGND 0.5f
C1 A VGND 0.3f
.ends dly_inv_4
