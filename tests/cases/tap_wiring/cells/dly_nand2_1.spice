* dly_nand2_1, by hand: A holds 0.2 + 0.3 = 0.5 fF, Y holds 0.1 fF
.subckt dly_nand2_1 A EN EN_TOP Y VPWR VGND VPB VNB
R0 EN_TOP EN sky130_fd_pr__res_generic_l1 w=0.29 l=0.34
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.04 l=0.15
Cw0 A EN 2e-16
Cw1 A VGND 3e-16
Cw2 EN Y 1e-16
.ends dly_nand2_1
