* expect fail
* says offset: no switching point inside the first bracket
* switches at -29 mV after a high decision and -31 mV after a low one,
* so only search B has its switching point outside the first bracket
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
bswitch switch vss v = v(hold2,vss) > 0 ? -29m : -31m
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn) - v(switch,vss))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(v(switch,vss) - v(inp,inn))
.ends
