* a resistor without a value, which ngspice ignores with a warning
Vin in 0 pwl(0 0 1n 0 1.2n 1.8)
R1 in out
R2 in 0 1k
