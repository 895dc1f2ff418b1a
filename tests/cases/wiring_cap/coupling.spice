* a capacitor between A and Y loads both
.subckt couple A Y VPWR VGND
R0 Y Y__t0 100
C0 A VGND 0.1f
C1 A Y__t0 0.07f
C2 Y VGND 0.2f
.ends couple
