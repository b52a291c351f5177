* four nets of 1 fF each to the substrate, for ratios at the bound and just past it
.subckt bound a b c d vss
Cw0 a vss 1f
Cw1 b vss 1f
Cw2 c vss 1f
Cw3 d vss 1f
.ends bound
