* Q pulled down from one net and up from another, as a NAND would drive it
.subckt tdc_samp_dff_1 CLK D Q VPWR VGND VPB VNB
X0 Q D mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 mid CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
X3 Q CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends tdc_samp_dff_1
