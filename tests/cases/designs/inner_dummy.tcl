set cell inner_dummy
set ports {clk inp inn outp outn vdd vss}
set rows {
    nfet_input_1 {rail vss sequence {vss {input_pair_finger_n inp} fn {dummy_n} fn {dummy_n} vss}}
}
