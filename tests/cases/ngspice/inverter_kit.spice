* an inverter of the kit's transistors driven by a ramp and loaded by 2 fF
.subckt inverter_kit A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends inverter_kit
