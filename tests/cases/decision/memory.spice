* expect correct=0 delay_ns=4
* a cell whose memory outweighs the 1 mV input. Its outputs leave reset 2 mV apart toward the last
* decision, well under the 0.1 vdd of the reset check, and the latch follows that start, so after a
* first decision high it decides high in every cycle and each negative cycle goes the wrong way
.subckt double_tail clk inp inn outp outn vdd vss
ecopy copy vss clk vss 1
tearly copy vss early vss z0=1k td=0.1n
rearly early vss 1k
tlate copy vss late vss z0=1k td=0.8n
rlate late vss 1k
ben en vss v = min(v(early,vss), v(late,vss))/v(vdd,vss)
* hold1 follows outp - outn while clk is high, and hold2 takes it over while clk is low
bhold1 vss hold1 i = v(clk,vss) > v(vdd,vss)/2 ? (v(outp,outn) - v(hold1,vss))/1k : 0
chold1 hold1 vss 0.1p
rhold1 hold1 vss 1g
bhold2 vss hold2 i = v(clk,vss) < v(vdd,vss)/2 ? (v(hold1,vss) - v(hold2,vss))/1k : 0
chold2 hold2 vss 0.1p
rhold2 hold2 vss 1g
* start is outp - outn at the end of reset, 2 mV toward the last decision and 0 before the first
bstart start vss v = v(hold2,vss) > 0.6 ? 2m : (v(hold2,vss) < -0.6 ? -2m : 0)
bp outp vss v = v(en,vss)*v(vdd,vss)*u(v(inp,inn) + v(start,vss)) + (1 - v(en,vss))*max(v(start,vss), 0)
bn outn vss v = v(en,vss)*v(vdd,vss)*u(-v(inp,inn) - v(start,vss)) + (1 - v(en,vss))*max(-v(start,vss), 0)
.ends
