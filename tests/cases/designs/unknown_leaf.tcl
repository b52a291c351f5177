set cell unknown_leaf
set ports {clk inp inn outp outn vdd vss}
set rows {
    nfet_second {rail vss sequence {vss {tail_x clk} tn {tail_n clk} vss}}
}
