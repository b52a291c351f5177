* expect vos_mv=3.7492236 hysteresis_mv=0 bracket_uv=13.447266
* within 0.001
* switches at 3.752 mV, and its outputs stay together within 3 uV of six points of the search's path
* (15, 7.495, 5.61375, 4.673125, 4.2028125 and 3.96765625 mV). Each of them costs two probes, so the
* search ends on its 24th step, the most allowed
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
* zone is 1 within 3 uV of a listed point, where neither output rises
bzone zone vss v = u(3u - abs(v(inp,inn) - 15m)) + u(3u - abs(v(inp,inn) - 7.495m))
+ + u(3u - abs(v(inp,inn) - 5.61375m)) + u(3u - abs(v(inp,inn) - 4.673125m))
+ + u(3u - abs(v(inp,inn) - 4.2028125m)) + u(3u - abs(v(inp,inn) - 3.96765625m))
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn) - 3.752m)*(1 - v(zone,vss))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(3.752m - v(inp,inn))*(1 - v(zone,vss))
.ends
