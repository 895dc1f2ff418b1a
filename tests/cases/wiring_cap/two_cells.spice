* two subcircuits with the same net names
.subckt first A VGND
C0 A VGND 0.3f
.ends first
.subckt second A VGND
C0 A VGND 0.7f
C1 A VGND 0.1f
.ends second
