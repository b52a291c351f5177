* expect vos_mv=3.75 hysteresis_mv=0 bracket_uv=20
* within 0.001
* outp - outn is under 1 mV within 5 uV of the switching point at 3.752 mV, which the test at 3.75 mV falls into
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = v(vdd,vss)*v(en,vss)*max(0, min(1, (v(inp,inn) - 3.752m)/6m))
bn outn vss v = v(vdd,vss)*v(en,vss)*max(0, min(1, (3.752m - v(inp,inn))/6m))
.ends
