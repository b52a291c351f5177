* expect correct=1 delay_ns=0.8
* winner 1.09 V, loser 0.11 V, reset 0.11 V: just inside every level
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = v(en,vss)*(1.09*u(v(inp,inn)) + 0.11*u(v(inn,inp))) + (1-v(en,vss))*0.11
bn outn vss v = v(en,vss)*(1.09*u(v(inn,inp)) + 0.11*u(v(inp,inn))) + (1-v(en,vss))*0.11
.ends
