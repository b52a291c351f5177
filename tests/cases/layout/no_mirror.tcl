# Hand-written design case: no mirror map.
set cell double_tail
set ports {clk inp inn outp outn vdd vss}
