set cell unmirrored
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn}
set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} fn {input_pair_finger_n inp} tn {input_pair_finger_n inn} fp {dummy_n} vss}}
    nfet_tail {rail vss sequence {vss {tail_n clk} tn {tail_n clk} fn}}
    pfet_first {rail vdd sequence {vdd {tail_p clkb} tp {tail_p clkb} vdd}}
}
