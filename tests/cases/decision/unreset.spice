* expect correct=0
* outp charges through 100 ohm and discharges through 1 Mohm, so it is still high at the next rising edge
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bset setp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn))
bp vss outp i = (v(setp,vss) - v(outp,vss))/(v(setp,vss) > v(outp,vss) ? 100 : 1meg)
cp outp vss 1f
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(inn,inp))
.ends
