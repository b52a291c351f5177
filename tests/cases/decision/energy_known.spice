* expect correct=1 delay_ns=0.8 energy_fj=76.8 clock_fj=28.8
* 20 fF on the clock gives 24 fC a cycle; 120 kohm on the supply draws 48 fJ a cycle
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(inn,inp))
cclock clk vss 20f
rsupply vdd vss 120k
.ends
