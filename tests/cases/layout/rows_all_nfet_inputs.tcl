# Design case: four input rows, as in the GDS, but all four on vss.
set cell rows_all_nfet_inputs
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn qp qn outn outp}

set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inp} fn {input_pair_finger_n inn} tn {dummy_n} vss}}
    nfet_input_2 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inn} fp {input_pair_finger_n inp} tn {dummy_n} vss}}
    nfet_input_3 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inp} fn {input_pair_finger_n inn} tn {dummy_n} vss}}
    nfet_input_4 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inn} fp {input_pair_finger_n inp} tn {dummy_n} vss}}
}
