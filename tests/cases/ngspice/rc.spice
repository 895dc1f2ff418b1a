* 1 ps steps at 1 ns (up) and 11 ns (down) into 1 kohm and 1 pF
Vin in 0 pwl(0 0 1n 0 1.001n 1.8 11n 1.8 11.001n 0)
R1 in out 1k
C1 out 0 1p
