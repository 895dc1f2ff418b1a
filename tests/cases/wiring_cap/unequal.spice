* A carries twice the load of Y
.subckt unequal A Y VGND
C0 A VGND 0.5f
C1 Y VGND 0.25f
.ends unequal
