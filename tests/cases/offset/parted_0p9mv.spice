* expect fail
* says offset: search 0 undecided over more than 40 uV
* says offset: search 1 undecided over more than 40 uV
* within 10 mV of the input the outputs part by 0.9 mV only, short of the 1 mV that a test needs
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bswing swing vss v = 0.9m + (v(vdd,vss) - 0.9m)*u(abs(v(inp,inn)) - 10m)
bp outp vss v = v(en,vss)*v(swing,vss)*u(v(inp,inn) - 2.5m)
bn outn vss v = v(en,vss)*v(swing,vss)*u(2.5m - v(inp,inn))
.ends
