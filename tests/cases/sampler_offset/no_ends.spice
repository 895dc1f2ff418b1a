* a sampler netlist cut short before its .ends
.subckt tdc_samp_dff_1 CLK D Q VPWR VGND VPB VNB
X0 QB D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 QB D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
