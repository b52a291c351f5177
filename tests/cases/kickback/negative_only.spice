* expect peak_mv=4.800
* param rsource=2k
* param vid=20m
* 0.1 fF from the clock to inn in cycles whose input is negative only, and 1 fF from each input to vss:
* 2k x 0.1 fF x (1.2 V / 50 ps) = 4.800 mV. The 20 mV input keeps the kick from flipping the sign,
* and the input step alone lags each pin by at most (20 mV / 50 ps) x 2k x 1.1 fF = 0.88 mV.
.subckt double_tail clk inp inn outp outn vdd vss
bgate gated vss v = v(clk,vss)*u(v(inn,inp))
ckick gated inn 0.1f
cinp inp vss 1f
cinn inn vss 1f
routp outp vss 1k
routn outn vss 1k
.ends
