* expect correct=1 delay_ns=1.2
* the last cycle (after 29 ns at 250 MHz) decides at 1.2 ns, the others at 0.8 ns
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
tlate12 copy vss late12 vss z0=1k td=1.2n
rlate12 late12 vss 1k
ben en vss v = min(v(early,vss), time > 29n ? v(late12,vss) : v(late,vss))/v(vdd,vss)
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(inn,inp))
.ends
