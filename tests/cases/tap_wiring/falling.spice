* two taps by hand: T[0] holds 2.75 fF (1.00 of wiring), T[1] 2.25 fF (0.50 of wiring); NAND outputs slice_0__n 0.90 fF (0.50 of wiring), slice_1__n 0.50 fF (0.10 of wiring)

X0 T[0] slice_1__n VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.31 ps=2.31 w=2 l=0.15
C0 T[0] VGND 2.0f
C1 VPWR T[0] 0.5f
C2 T[0] T[1] 0.25f
C3 slice_0__n T[0] 0
C4 T[1] VGND 2e-15
C5 VPWR VGND 0.14206p
C8 slice_0__n VGND 0.9f
C9 slice_1__n VGND 0.5f
