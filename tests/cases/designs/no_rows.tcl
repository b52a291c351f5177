set cell no_rows
set ports {clk inp inn outp outn vdd vss}
