# Leaf geometry shared by the tables, the sizing, the netlist writer and the tiler.
# Lengths in um. A finger leaf runs from the centre of its left contact column
# (x = 0) to the centre of its right one (x = pitch); neighbours share that column.

namespace eval units {
    variable length 0.35
    variable pitch 0.63              ;# length plus two gate-to-contact spaces and one contact
    variable column 0.28             ;# diffusion between two neighbouring gates
    variable gate_pad 0.355          ;# gate contact centre above the top of the diffusion
    variable gate_top 0.515          ;# top of the gate pad above the diffusion
    variable poly_below 0.13         ;# poly end cap below the diffusion
    variable segment_length 1.26     ;# guard ring segment
    variable segment_width 0.41

    # LEAVES
    # kind: polarity, drawn width, role, and the drawing that serves it
    variable leaves {
        input_pair_finger_n {polarity n width 2.0 role input drawing nfet_finger_2um}
        input_pair_finger_p {polarity p width 2.0 role input drawing pfet_finger_2um}
        dummy_n             {polarity n width 2.0 role dummy drawing dummy_n}
        dummy_p             {polarity p width 2.0 role dummy drawing dummy_p}
        tail_n              {polarity n width 1.0 role tail drawing nfet_finger_1um}
        tail_p              {polarity p width 1.0 role tail drawing pfet_finger_1um}
        latch_tail_p        {polarity p width 2.0 role tail drawing pfet_finger_2um}
        reset_switch_n      {polarity n width 1.0 role reset drawing nfet_finger_1um}
        reset_switch_p      {polarity p width 1.0 role reset drawing pfet_finger_1um}
        latch_half_n        {polarity n width 1.0 role latch drawing nfet_finger_1um}
        latch_half_p        {polarity p width 2.0 role latch drawing pfet_finger_2um}
        stage2_input_n      {polarity n width 1.0 role stage2 drawing nfet_finger_1um}
        clock_inverter_n    {polarity n width 1.0 role clock drawing nfet_finger_1um}
        clock_inverter_p    {polarity p width 1.0 role clock drawing pfet_finger_1um}
    }

    variable models {
        n sky130_fd_pr__nfet_01v8_lvt
        p sky130_fd_pr__pfet_01v8_lvt
    }
}

proc units::leaf {kind key} {
    variable leaves
    if {![dict exists $leaves $kind]} {
        error "units: unknown leaf '$kind'"
    }
    return [dict get $leaves $kind $key]
}

proc units::model {polarity} {
    variable models
    return [dict get $models $polarity]
}

# Diffusion of one finger: half of each contact column it shares.
proc units::diffusion {kind} {
    return [width_diffusion [leaf $kind width]]
}

proc units::width_diffusion {width} {
    variable column
    set half [expr {$column / 2.0}]
    return [list area [format %.4g [expr {$half * $width}]] perimeter [format %.4g [expr {$width + 2 * $half}]]]
}
