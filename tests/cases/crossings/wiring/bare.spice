* double_tail, extracted by Magic
.subckt double_tail clk inp inn outp outn vdd vss
X0 t2 outn outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.35
.ends double_tail
