* expect fail
* a cell whose output expressions do not parse
.subckt double_tail clk inp inn outp outn vdd vss
bp outp vss v = v(vdd,vss)*(u(v(inp,inn)
bn outn vss v = v(vdd,vss)*u(v(inn,inp))))
.ends
