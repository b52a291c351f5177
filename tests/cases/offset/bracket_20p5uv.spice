* expect vos_mv=0.0051367 hysteresis_mv=0 bracket_uv=10.273438
* within 0.001
* switches at 4 uV, and its outputs stay together within 3 uV of 234.375, 112.1875 and 51.09375 uV on the
* search's path. Their probes leave a 20.5 uV bracket, just over the 20 uV that ends the search, so it
* halves once more to 10.3 uV
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
* zone is 1 within 3 uV of a listed point, where neither output rises
bzone zone vss v = u(3u - abs(v(inp,inn) - 234.375u)) + u(3u - abs(v(inp,inn) - 112.1875u))
+ + u(3u - abs(v(inp,inn) - 51.09375u))
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn) - 4u)*(1 - v(zone,vss))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(4u - v(inp,inn))*(1 - v(zone,vss))
.ends
