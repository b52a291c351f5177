# First-cut double tail (see "double_tail first-cut sizing"). The finger counts come
# from schematic runs with lumped wiring, with eight input fingers on each side
# since the compact floor plan. Hacora's sizing will replace them once it is built.

set cell double_tail
set topology double_tail
set ports {clk inp inn outp outn vdd vss}
set mirror {inp inn fp fn qp qn outn outp}   ;# left net, right net

# ROWS
# Bottom to top. A row alternates contact nets and fingers, {leaf gate}, and
# starts and ends on a contact. A dummy's gate is tied to the rail inside the
# leaf, and a dummy at the right end is drawn mirrored. Each input row is its
# own mirror image (A A B B A A B B), and the two rows of a pair share one
# centroid. The second stage is split over four rows so that no row is much
# wider than the latch. The latch nfet and pfet rows are adjacent, and the
# rows that share fn, fp and clkb sit next to them. The precharge has six
# fingers a side so that fn and fp lose the last decision within the reset at
# 125 C and 1.14 V, where two left up to 10 mV of hysteresis after 300 mV cycles.
set rows {
    nfet_input_1 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inp} fn {input_pair_finger_n inp} tn
        {input_pair_finger_n inn} fp {input_pair_finger_n inn} tn {input_pair_finger_n inp} fn
        {input_pair_finger_n inp} tn {input_pair_finger_n inn} fp {input_pair_finger_n inn} tn
        {dummy_n} vss}}
    nfet_input_2 {rail vss sequence {
        vss {dummy_n} tn {input_pair_finger_n inn} fp {input_pair_finger_n inn} tn
        {input_pair_finger_n inp} fn {input_pair_finger_n inp} tn {input_pair_finger_n inn} fp
        {input_pair_finger_n inn} tn {input_pair_finger_n inp} fn {input_pair_finger_n inp} tn
        {dummy_n} vss}}
    nfet_first {rail vss sequence {
        tn {stage2_input_n qp} fp {stage2_input_n qp} tn {tail_n clk}
        vss {reset_switch_n clkb} qp {reset_switch_n clkb}
        vss {clock_inverter_n clk} clkb {clock_inverter_n clk} vss {clock_inverter_n clk}
        clkb {clock_inverter_n clk} vss {clock_inverter_n clk} clkb {clock_inverter_n clk}
        vss {reset_switch_n clkb} qn {reset_switch_n clkb}
        vss {tail_n clk} tn {stage2_input_n qn} fn {stage2_input_n qn} tn}}
    nfet_latch {rail vss sequence {
        vss {stage2_input_n fp} outn {latch_half_n outp} vss {latch_half_n outp}
        outn {latch_half_n outp} vss {latch_half_n outp} outn {stage2_input_n fp}
        vss {stage2_input_n fn} outp {latch_half_n outn} vss {latch_half_n outn}
        outp {latch_half_n outn} vss {latch_half_n outn} outp {stage2_input_n fn} vss}}
    pfet_latch {rail vdd sequence {
        vdd {latch_tail_p clkb} t2 {latch_half_p outp} outn {latch_half_p outp}
        t2 {latch_half_p outp} outn {latch_half_p outp} t2 {latch_half_p outp}
        outn {latch_half_p outp} t2 {latch_tail_p clkb} vdd {latch_tail_p clkb}
        t2 {latch_tail_p clkb} vdd {latch_tail_p clkb} t2 {latch_half_p outn} outp
        {latch_half_p outn}
        t2 {latch_half_p outn} outp {latch_half_p outn} t2 {latch_half_p outn}
        outp {latch_half_p outn} t2 {latch_tail_p clkb} vdd}}
    pfet_clock {rail vdd sequence {
        vdd {reset_switch_p clk} fp {reset_switch_p clk} vdd {reset_switch_p clk} fp
        {reset_switch_p clk} vdd {reset_switch_p clk} fp {reset_switch_p clk}
        vdd {clock_inverter_p clk} clkb {clock_inverter_p clk} vdd {clock_inverter_p clk}
        clkb {clock_inverter_p clk} vdd {clock_inverter_p clk} clkb {clock_inverter_p clk}
        vdd {reset_switch_p clk} fn {reset_switch_p clk} vdd {reset_switch_p clk} fn
        {reset_switch_p clk} vdd {reset_switch_p clk} fn {reset_switch_p clk} vdd}}
    pfet_tail {rail vdd sequence {
        tp {tail_p clkb} vdd {tail_p clkb} tp {tail_p clkb} vdd {tail_p clkb} tp {tail_p clkb}
        vdd {tail_p clkb} tp {tail_p clkb} vdd {tail_p clkb} tp {tail_p clkb} vdd {tail_p clkb}
        tp {tail_p clkb} vdd {tail_p clkb} tp {tail_p clkb} vdd {tail_p clkb} tp}}
    pfet_input_1 {rail vdd sequence {
        vdd {dummy_p} tp {input_pair_finger_p inp} qp {input_pair_finger_p inp} tp
        {input_pair_finger_p inn} qn {input_pair_finger_p inn} tp {input_pair_finger_p inp} qp
        {input_pair_finger_p inp} tp {input_pair_finger_p inn} qn {input_pair_finger_p inn} tp
        {dummy_p} vdd}}
    pfet_input_2 {rail vdd sequence {
        vdd {dummy_p} tp {input_pair_finger_p inn} qn {input_pair_finger_p inn} tp
        {input_pair_finger_p inp} qp {input_pair_finger_p inp} tp {input_pair_finger_p inn} qn
        {input_pair_finger_p inn} tp {input_pair_finger_p inp} qp {input_pair_finger_p inp} tp
        {dummy_p} vdd}}
}
