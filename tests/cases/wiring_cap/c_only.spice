* one net with capacitance only
.subckt plain A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A VGND 0.2f
C1 A VPWR 0.15f
C2 VGND VPWR 0.5f
.ends plain
