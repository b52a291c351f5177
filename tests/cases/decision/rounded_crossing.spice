* expect correct=1 delay_ns=0.787344
* stops 20 uV short of vdd/2 at 0.7873426 ns after each rising clock edge, then crosses 1.7 fs later, so the six-digit crossing time lies before that last point under vdd/2
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
vfirst first vss pulse(0 1 {period/2+0.7373426n} 50p 50p {period/2-0.5n} {period})
vsecond second vss pulse(0 1 {period/2+0.7873426n} 50p 50p {period/2-0.5n} {period})
bfirst enfirst vss v = min(v(early,vss)/v(vdd,vss), v(first,vss))
bsecond ensecond vss v = min(v(early,vss)/v(vdd,vss), v(second,vss))
bp outp vss v = (0.59998*v(enfirst,vss) + 0.60002*v(ensecond,vss))*u(v(inp,inn))
bn outn vss v = (0.59998*v(enfirst,vss) + 0.60002*v(ensecond,vss))*u(v(inn,inp))
.ends
