* expect fail
* says offset: the large positive cycle gave 0 V
* both outputs rise together to vdd/2 and never part
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
bp outp vss v = v(vdd,vss)*v(en,vss)/2
bn outn vss v = v(vdd,vss)*v(en,vss)/2
.ends
