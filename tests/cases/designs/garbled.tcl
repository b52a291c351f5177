set cell garbled
set ports {clk inp inn outp outn vdd vss
