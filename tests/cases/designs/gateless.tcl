set cell gateless
set ports {clk inp inn outp outn vdd vss}
set rows {
    nfet_second {rail vss sequence {vss {tail_n} tn {tail_n clk} vss}}
}
