* inv_1, extracted by Magic
.subckt inv_1 A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.195 ps=1.9 w=0.65 l=0.15
Cw0 A VGND 2.722e-17
Cw1 A VGND 3.7101e-16
Cw2 A VPWR 2.366e-17
Cw3 A VPWR 1.6452e-16
Cw4 A Y 6.682e-17
Cw5 VGND VPWR 1.089e-17
Cw6 VGND VPWR 1.775e-17
Cw7 VGND VPWR 2.1362e-16
Cw8 VGND VPWR 7.7522e-16
Cw9 VGND Y 6.756e-17
Cw10 VGND Y 3.0592e-16
Cw11 VPWR Y 8.31e-17
Cw12 VPWR Y 9.052e-17
.ends inv_1
