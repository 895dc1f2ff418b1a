* tdc_samp_dff_1_c, by hand: D holds 0.1 + 0.15 = 0.25 fF
.subckt tdc_samp_dff_1_c CLK D Q VPWR VGND VPB VNB
X0 a_245_213# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 D CLK 1e-16
Cw1 VPWR D 1.5e-16
Cw2 CLK VGND 4e-16
.ends tdc_samp_dff_1_c
