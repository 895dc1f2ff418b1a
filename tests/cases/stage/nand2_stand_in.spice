* stand-in for dly_nand2_1: the devices of its slice, with no wiring but the EN_TOP resistor
.subckt dly_nand2_1 A EN EN_TOP Y VPWR VGND VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 w=1.26 l=0.15
X1 Y EN VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 w=1.26 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 ad=0.2436 as=0.1092 pd=2.26 ps=0.26 w=0.84 l=0.15
X3 mid EN VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 as=0.2436 pd=0.26 ps=2.26 w=0.84 l=0.15
R0 EN EN_TOP 120
C0 Y VGND 0.3f
C1 A VGND 0.25f
.ends dly_nand2_1
