* a netlist of ideal parts only
.subckt divider A Y VGND
R1 A Y 1k
R2 Y VGND 1k
.ends divider
