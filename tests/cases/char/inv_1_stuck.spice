* inv_1 stand-in whose output is held at VGND, so that it never switches as its function says
.subckt inv_1 A Y VPWR VGND VPB VNB
Rhold Y VGND 1k
Rleak VPWR VGND 1.8e6
Cin A VGND 2f
.ends inv_1
