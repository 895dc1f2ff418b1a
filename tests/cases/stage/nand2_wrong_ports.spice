* dly_nand2_1 stand-in without its VPB port
.subckt dly_nand2_1 A EN EN_TOP Y VPWR VGND VNB
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X1 Y EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X3 mid EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
R0 EN EN_TOP 120
.ends dly_nand2_1
