* expect fail
* says Error: unknown subckt: xdut.xcell clk inp inn outp outn vdd 0 double_tail
* no double_tail subcircuit at all
