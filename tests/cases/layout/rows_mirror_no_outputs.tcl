# Design case: a mirror map without the outputs.
set cell rows_mirror_no_outputs
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn qp qn}

set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inp} fn {input_pair_finger_n inn} tn {dummy_n} vss}}
    nfet_input_2 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inn} fp {input_pair_finger_n inp} tn {dummy_n} vss}}
    pfet_tail {rail vdd sequence {
        tp {tail_p clkb} vdd {tail_p clkb} tp}}
}
