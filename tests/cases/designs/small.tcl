set cell small
set ports {clk inp inn outp outn vdd vss}
set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} fn {input_pair_finger_n inp} tn {input_pair_finger_n inn} fp {dummy_n} vss}}
    pfet_first {rail vdd sequence {vdd {tail_p clkb} tp {tail_p clkb} vdd}}
}
