.subckt pair a b vss
Cw0 a b 1.5e-15
D0 a vss diode
.ends pair
