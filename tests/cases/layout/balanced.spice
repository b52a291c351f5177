* Symmetry case: every mirror net has its twin's devices and wiring.
* fn = 8.2 + 0.45 + 0.63 fF wiring plus the drain of X0, 0.7068 fF, so 9.9868 fF.
.subckt double_tail clk inp inn outp outn vdd vss
X0 fn inp tn vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X1 fp inn tn vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X2 qn inn tp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X3 qp inp tp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
X4 outp fn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X5 outn fp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X6 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X7 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
Cw0 fn vss 8.2e-15
Cw1 fp vss 8.2e-15
Cw2 fn outp 4.5e-16
Cw3 fp outn 4.5e-16
Cw4 fn outn 6.3e-16
Cw5 fp outp 6.3e-16
Cw6 qn outp 1.03e-15
Cw7 qp outn 1.03e-15
Cw8 qn vdd 6.6e-15
Cw9 qp vdd 6.6e-15
Cw10 inp inn 4.06e-15
Cw11 inp vss 6e-15
Cw12 inn vss 6e-15
Cw13 outn vss 5e-15
Cw14 outp vss 5e-15
.ends double_tail
