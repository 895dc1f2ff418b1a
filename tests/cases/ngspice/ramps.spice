* in: 0.2 ns rise from 1.0 ns and 0.4 ns fall from 5.0 ns; out: 0.3 ns rise from 2.0 ns and 0.6 ns fall from 7.0 ns
Vin in 0 pwl(0 0 1n 0 1.2n 1.8 5n 1.8 5.4n 0)
Vout out 0 pwl(0 0 2n 0 2.3n 1.8 7n 1.8 7.6n 0)
Rin in 0 1k
Rout out 0 1k
