* net A split into three subnodes by resistance extraction
.subckt split A Y VPWR VGND
X0 Y A__t0 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A__t1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A__n0 150.5
R1 A__n0 A__t0 230.1
R2 A__n0 A__t1 158.2
C0 A__n0 VGND 1.5e-16
C1 A__t0 VPWR 1e-16
C2 A__t1 VGND 5e-17
C3 A VGND 2e-17
C4 VGND VPWR 3e-16
.ends split
