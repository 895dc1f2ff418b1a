.subckt nand_plain_c A EN Y VPWR VGND VPB VNB
XMNA Y A stack VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XMNE stack EN VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.04 l=0.15
XMPE Y EN VPWR VPB sky130_fd_pr__pfet_01v8 w=2.04 l=0.15
.ends nand_plain_c
