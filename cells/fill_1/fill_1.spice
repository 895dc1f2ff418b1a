.subckt fill_1 VPWR VGND VPB VNB
.ends fill_1
