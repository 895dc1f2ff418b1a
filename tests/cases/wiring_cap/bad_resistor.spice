* a resistor given by a model name rather than a value
.subckt bad A B VGND
R0 A B sky130_fd_pr__res_generic_po w=0.33 l=1
C0 A VGND 0.1f
.ends bad
