* inv_1 stand-in with a device model that no library defines
.subckt inv_1 A Y VPWR VGND VPB VNB
M0 Y A VPWR VPB nokit_pmos w=1u l=0.15u
M1 Y A VGND VNB nokit_nmos w=0.65u l=0.15u
.ends inv_1
