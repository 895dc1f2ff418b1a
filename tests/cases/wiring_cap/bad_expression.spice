* a capacitor whose value is a parameter expression
.subckt bad A VGND
C0 A VGND {cwire}
.ends bad
