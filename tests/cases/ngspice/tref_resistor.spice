* a resistor model with tref, as the kit's li1 resistor has
.model rtref r rsh=10 tref=30
Vin in 0 pwl(0 0 1n 0 1.2n 1.8)
R1 in out rtref w=1 l=10
C1 out 0 1p
