* a capacitor with a value that is no number
.subckt bad A VGND
C0 A VGND 0.1f
C1 A VGND 1.5x
.ends bad
