* two nets and the substrate, in the form sign-off writes
.subckt pair a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28
+ as=0.14 ps=1.28 w=1 l=0.35
Cw0 a b 1.5e-15
Cw1 a vss 2e-15
Cw2 b vss
+ 0.5f
Rtie0 vss vss 1m
.ends pair
