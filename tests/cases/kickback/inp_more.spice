* expect peak_mv=4.396
* param rsource=2k
* 0.1 fF from clk to inp (4.396 mV) and 0.05 fF from clk to inn (2.201 mV)
.subckt double_tail clk inp inn outp outn vdd vss
ckickp clk inp 0.1f
ckickn clk inn 0.05f
cinp inp vss 10f
cinn inn vss 10f
routp outp vss 1k
routn outn vss 1k
.ends
