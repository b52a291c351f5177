* expect vos_mv=3.751 hysteresis_mv=0 bracket_uv=20
* within 0.01
* switches at 3.752 mV and its outputs stay under 1 mV apart within 5 uV of it only after a high decision,
* so search A ends on a 20 uV bracket and search B on 14.6 uV
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
* hold1 follows outp - outn while clk is high, and hold2 takes it over while clk is low
bhold1 vss hold1 i = v(clk,vss) > v(vdd,vss)/2 ? (v(outp,outn) - v(hold1,vss))/1k : 0
chold1 hold1 vss 0.1p
rhold1 hold1 vss 1g
bhold2 vss hold2 i = v(clk,vss) < v(vdd,vss)/2 ? (v(hold1,vss) - v(hold2,vss))/1k : 0
chold2 hold2 vss 0.1p
rhold2 hold2 vss 1g
bzone zone vss v = v(hold2,vss) > 0 ? 6m : 0.6u
bp outp vss v = v(vdd,vss)*v(en,vss)*max(0, min(1, (v(inp,inn) - 3.752m)/v(zone,vss)))
bn outn vss v = v(vdd,vss)*v(en,vss)*max(0, min(1, (3.752m - v(inp,inn))/v(zone,vss)))
.ends
