* expect fail
* says offset: the large negative cycle gave -0.588 V
* outp rises to vdd but outn to 0.49 vdd only, so the large positive cycle passes and the
* negative one must fail
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = v(vdd,vss)*v(en,vss)*u(v(inp,inn) + 2m)
bn outn vss v = 0.49*v(vdd,vss)*v(en,vss)*u(-2m - v(inp,inn))
.ends
