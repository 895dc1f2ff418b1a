* the subcircuit is never closed
.subckt open A VGND
C0 A VGND 0.1f
