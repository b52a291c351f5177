* expect correct=0 delay_ns=0.8
* decides at 0.8 ns, falls back to 0 V 40 ps later for 20 ps, then holds again
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
vbounce bounce vss pulse(0 1 {period/2+0.83n} 10p 10p 20p {period})
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)*(1 - v(bounce,vss))
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(inn,inp))
.ends
