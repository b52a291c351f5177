* expect peak_mv=4.396
* param rsource=2k
* 0.1 fF from clk to inp and 10 fF from each input to vss. Over the 50 ps clock edge inp moves by
* 2k x 0.1 fF x (1.2 V / 50 ps) x (1 - exp(-50 ps / (2k x 10.1 fF))) = 4.396 mV
.subckt double_tail clk inp inn outp outn vdd vss
ckick clk inp 0.1f
cinp inp vss 10f
cinn inn vss 10f
routp outp vss 1k
routn outn vss 1k
.ends
