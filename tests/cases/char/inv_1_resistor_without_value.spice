* inv_1 stand-in with a resistor that has no value, which ngspice leaves out with a warning before it
* simulates the rest and exits 0
.subckt inv_1 A Y VPWR VGND VPB VNB
Bout VGND Y I = (v(VPWR) - v(A) - v(Y)) / (v(VPWR) - v(A) > v(Y) ? 6e3 : 3e3)
Rbad Y VGND
Cin A VGND 2f
.ends inv_1
