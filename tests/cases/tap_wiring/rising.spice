* two taps by hand: T[0] holds 2.75 fF (1.00 of wiring), T[1] 4.00 fF (2.25 of wiring); NAND outputs slice_0__n 0.50 fF (0.10 of wiring), slice_1__n 0.90 fF (0.50 of wiring)

X0 T[0] slice_1__n VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.6 as=0.31 ps=2.31 w=2 l=0.15
R0 EN EN sky130_fd_pr__res_generic_l1 w=0.29 l=0.34
C0 T[0] VGND 2.0f
C1 VPWR T[0] 0.5f
C2 T[0] T[1] 0.25f
C3 slice_0__n T[0] 0
C4 T[1] VGND 0.003p
C5 Q[1] T[1] 7.5e-16
C6 VPWR VGND 0.14206p
C7 slice_1__u_samp/a_613_213# VGND 0.1f $ **FLOATING
C8 slice_0__n VGND 0.5f
C9 slice_1__n VGND 0.9f
