* an instance of a subcircuit that is defined nowhere
Vin in 0 1.8
X1 in out nokit_inv_1
R1 out 0 1k
