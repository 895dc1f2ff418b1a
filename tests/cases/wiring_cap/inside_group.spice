* a capacitor between two subnodes of A is not wiring load
.subckt inside A Y VGND
R0 A A__n0 120
C0 A VGND 0.1f
C1 A__n0 VGND 0.05f
C2 A A__n0 0.4f
C3 Y VGND 0.3f
.ends inside
