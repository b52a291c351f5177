* expect peak_mv=4.922 side=under
* param rsource=2k
* 0.112 fF from clk to inp and 10 fF from each input to vss:
* 2k x 0.112 fF x (1.2 V / 50 ps) x (1 - exp(-50 ps / (2k x 10.112 fF))) = 4.922 mV
.subckt double_tail clk inp inn outp outn vdd vss
ckick clk inp 0.112f
cinp inp vss 10f
cinn inn vss 10f
routp outp vss 1k
routn outn vss 1k
.ends
