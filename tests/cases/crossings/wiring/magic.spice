* double_tail, extracted by Magic
.subckt double_tail clk inp inn outp outn vdd vss
X0 t2 outn outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
c1 clk clkb 2e-15
c2 clk fn 9e-16
c3 outp outn 1e-16
.ends double_tail
