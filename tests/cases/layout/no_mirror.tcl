# Design case: no mirror map (and no rows).
set cell double_tail
set ports {clk inp inn outp outn vdd vss}
