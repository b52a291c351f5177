.subckt pair a b vss
Cw0 a b
.ends pair
