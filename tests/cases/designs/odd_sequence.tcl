set cell odd_sequence
set ports {clk inp inn outp outn vdd vss}
set rows {
    nfet_input_1 {rail vss sequence {vss {dummy_n} fn {input_pair_finger_n inp}}}
}
