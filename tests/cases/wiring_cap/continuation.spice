* continuation lines, comments and lower case

.SUBCKT Lines A Y
+ VPWR VGND
* a comment between statements
c0 a vgnd 0.1f $ trailing comment
C1 A
+ VPWR
+ 0.2f
r0 A a__n0 10 ; resistance
c2 A__N0 VGND 0.05f
x0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
m1 Y A VGND VGND nfet w=0.65 l=0.15
.ends
.end
