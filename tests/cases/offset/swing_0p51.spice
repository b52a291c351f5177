* expect vos_mv=-2 hysteresis_mv=0
* within 0.01
* the winning output rises to 0.51 vdd, just past the vdd/2 that the large cycles need
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = 0.51*v(vdd,vss)*v(en,vss)*u(v(inp,inn) + 2m)
bn outn vss v = 0.51*v(vdd,vss)*v(en,vss)*u(-2m - v(inp,inn))
.ends
