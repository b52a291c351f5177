* expect peak_mv=4.396
* param rsource=2k
* 0.05 fF from clk to inp (2.201 mV) and 0.1 fF from clk to inn (4.396 mV)
.subckt double_tail clk inp inn outp outn vdd vss
ckickp clk inp 0.05f
ckickn clk inn 0.1f
cinp inp vss 10f
cinn inn vss 10f
routp outp vss 1k
routn outn vss 1k
.ends
