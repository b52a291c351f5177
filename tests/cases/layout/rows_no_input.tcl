# Design case: no finger has its gate on inp or inn.
set cell rows_no_input
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn qp qn outn outp}

set rows {
    pfet_tail {rail vdd sequence {
        tp {tail_p clkb} vdd {tail_p clkb} tp}}
}
