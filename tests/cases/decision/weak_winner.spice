* expect correct=0
* winner only at 0.7 V, loser at 0 V
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = 0.7*v(en,vss)*u(v(inp,inn))
bn outn vss v = 0.7*v(en,vss)*u(v(inn,inp))
.ends
