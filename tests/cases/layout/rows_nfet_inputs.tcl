# Design case: only the two nfet rows have input fingers, while the GDS has
# two pfet input rows as well.
set cell rows_nfet_inputs
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn qp qn outn outp}

set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inp} fn {input_pair_finger_n inn} tn {dummy_n} vss}}
    nfet_input_2 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inn} fp {input_pair_finger_n inp} tn {dummy_n} vss}}
    pfet_tail {rail vdd sequence {
        tp {tail_p clkb} vdd {tail_p clkb} tp}}
}
