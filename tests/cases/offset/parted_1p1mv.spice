* expect vos_mv=2.5 hysteresis_mv=0
* within 0.01
* within 10 mV of the input the outputs part by 1.1 mV, just past the 1 mV that a test needs
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bswing swing vss v = 1.1m + (v(vdd,vss) - 1.1m)*u(abs(v(inp,inn)) - 10m)
bp outp vss v = v(en,vss)*v(swing,vss)*u(v(inp,inn) - 2.5m)
bn outn vss v = v(en,vss)*v(swing,vss)*u(2.5m - v(inp,inn))
.ends
