* inv_1 stand-in whose output settles at the right rail but through 1 Tohm, so that no edge crosses half
* the supply within the window
.subckt inv_1 A Y VPWR VGND VPB VNB
Bout VGND Y I = (v(VPWR) - v(A) - v(Y)) / 1e12
Rleak VPWR VGND 1.8e6
Cin A VGND 2f
.ends inv_1
