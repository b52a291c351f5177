* expect fail
* says offset: search 0 undecided over more than 40 uV
* says offset: search 1 undecided over more than 40 uV
* undecided within 35 uV of 3.75 mV, so the undecided tests would span 50 uV
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = v(vdd,vss)*v(en,vss)*max(0, min(1, (v(inp,inn) - 3.75m)/42m))
bn outn vss v = v(vdd,vss)*v(en,vss)*max(0, min(1, (3.75m - v(inp,inn))/42m))
.ends
