.subckt fill_4 VPWR VGND VPB VNB
.ends fill_4
