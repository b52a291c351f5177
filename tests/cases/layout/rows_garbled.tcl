# Design case: the rows lack their closing brace.
set cell rows_garbled
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn qp qn outn outp}

set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inp} fn {input_pair_finger_n inn} tn {dummy_n} vss}}
