* inv_1 stand-in without kit devices, an ideal inverter whose output is pulled towards VPWR - A through
* 6 kohm when it rises and 3 kohm when it falls
* the charging current is drawn from VPWR, which also carries 1 uA of leakage, and A has 2 fF
.subckt inv_1 A Y VPWR VGND VPB VNB
Bout VGND Y I = (v(VPWR) - v(A) - v(Y)) / (v(VPWR) - v(A) > v(Y) ? 6e3 : 3e3)
Bsupply VPWR VGND I = max(v(VPWR) - v(A) - v(Y), 0) / 6e3
Rleak VPWR VGND 1.8e6
Cin A VGND 2f
.ends inv_1
