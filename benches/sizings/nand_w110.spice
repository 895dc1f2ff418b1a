* R0 is the rli1 piece of the bus column, between the EN and EN_TOP ports
.subckt nand_w110 A EN EN_TOP Y VPWR VGND VPB VNB
XMNA Y A stack VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMNE stack EN VGND VNB sky130_fd_pr__nfet_01v8 w=1.1 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.65 l=0.15
XMPE Y EN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.65 l=0.15
R0 EN EN_TOP sky130_fd_pr__res_generic_l1 w=0.29 l=0.34
.ends nand_w110
