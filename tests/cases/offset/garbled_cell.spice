* expect fail
* says YYparse error, syntax error, in expression: parsing stopped at line 7
* a cell whose output expressions do not parse, the first of them on line 7 of run.sp
.subckt double_tail clk inp inn outp outn vdd vss
bp outp vss v = v(vdd,vss)*(u(v(inp,inn)
bn outn vss v = v(vdd,vss)*u(v(inn,inp))))
.ends
