* expect peak_mv=5.098 side=over
* param rsource=2k
* 0.116 fF from clk to inp and 10 fF from each input to vss:
* 2k x 0.116 fF x (1.2 V / 50 ps) x (1 - exp(-50 ps / (2k x 10.116 fF))) = 5.098 mV
.subckt double_tail clk inp inn outp outn vdd vss
ckick clk inp 0.116f
cinp inp vss 10f
cinn inn vss 10f
routp outp vss 1k
routn outn vss 1k
.ends
