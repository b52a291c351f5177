* expect vos_mv=0.0096484 hysteresis_mv=0 bracket_uv=19.296875
* within 0.001
* switches at 4 uV, and its outputs stay together within 3 uV of 29.296875 uV, the search's 11th test.
* The probes there leave a 19.3 uV bracket, under the 20 uV that ends the search
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bzone zone vss v = u(3u - abs(v(inp,inn) - 29.296875u))
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn) - 4u)*(1 - v(zone,vss))
bn outn vss v = v(vdd,vss)*v(en,vss)*u(4u - v(inp,inn))*(1 - v(zone,vss))
.ends
