set cell mixed_polarity
set ports {clk inp inn outp outn vdd vss}
set rows {
    mixed {rail vss sequence {vss {tail_n clk} tn {tail_p clkb} vss}}
}
