* expect fail
* says offset: no bracket after 24 steps
* switches at 3.752 mV, and its outputs stay together from 3 uV under to 13 uV over 15 mV and within
* 3 uV of five more points of the search's path (7.495, 5.61375, 4.673125, 4.2028125 and 3.96765625 mV).
* The probe at 15.01 mV is undecided as well, so the search would need a 25th step
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
* zone is 1 where neither output rises
bzone zone vss v = u(8u - abs(v(inp,inn) - 15.005m)) + u(3u - abs(v(inp,inn) - 7.495m))
+ + u(3u - abs(v(inp,inn) - 5.61375m)) + u(3u - abs(v(inp,inn) - 4.673125m))
+ + u(3u - abs(v(inp,inn) - 4.2028125m)) + u(3u - abs(v(inp,inn) - 3.96765625m))
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn) - 3.752m)*(1 - v(zone,vss))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(3.752m - v(inp,inn))*(1 - v(zone,vss))
.ends
