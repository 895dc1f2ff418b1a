* every net carries 1 fF to VGND, written in different ways
.subckt suffixes VGND
C0 N0 VGND 1000a
C1 N1 VGND 1f
C2 N2 VGND 1fF
C3 N3 VGND 1F
C4 N4 VGND 0.001p
C5 N5 VGND 0.001PF
C6 N6 VGND 1e-6n
C7 N7 VGND 1e-9u
C8 N8 VGND 1e-12m
C9 N9 VGND 1e-18k
C10 N10 VGND 1e-21meg
C11 N11 VGND 1e-15
C12 N12 VGND 999a
C13 N13 VGND 1000aF
.ends suffixes
