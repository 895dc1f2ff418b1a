+ A VGND 0.1f
* the first statement is a continuation line with nothing to join
.subckt bad A VGND
C0 A VGND 0.1f
.ends bad
