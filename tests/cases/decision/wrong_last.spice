* expect correct=0 delay_ns=4
* only the last cycle (after 29 ns at 250 MHz) decides the wrong way
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bsign sign vss v = time > 29n ? -1 : 1
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(sign,vss)*v(inp,inn))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(sign,vss)*v(inn,inp))
.ends
