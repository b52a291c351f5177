* expect correct=0 delay_ns=0.8
* decides at 0.8 ns, drops to 0 V from 1.2 to 1.3 ns, then holds again
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
tlate12 copy vss late12 vss z0=1k td=1.2n
rlate12 late12 vss 1k
tlate13 copy vss late13 vss z0=1k td=1.3n
rlate13 late13 vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)*(1 - max(0, v(late12,late13))/v(vdd,vss))
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(inn,inp))
.ends
