set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hacora
source [file join $root tests check.tcl]
set cases [file join $root tests cases]

# REFUSALS
refuses_script unmirrored_row {hacora::plan::layout [hacora::read_design unmirrored $cases/designs]} \
    "*row nfet_tail has no mirror image*"
refuses_script unknown_leaf {hacora::read_design unknown_leaf $cases/designs} "*row nfet_second*unknown leaf 'tail_x'*"
refuses_script odd_sequence {hacora::read_design odd_sequence $cases/designs} "*row nfet_input_1 must alternate*"
refuses_script unnamed_pin {
    hacora::plan::flat_shapes {shapes {} placements {{nfet_finger_1um 0 0 {} {g clk sd1 vss}}}} $root/cells
} "*nfet_finger_1um has a pin sd2 that the plan does not name*"
refuses_script missing_wiring {hacora::plan::read_wiring $cases/wiring/nowhere.wiring} "*no wiring estimate*"
refuses_script garbled_wiring {hacora::plan::read_wiring $cases/wiring/garbled.wiring} "*line 4 is not understood*"

# MIRROR
# Every shape has its mirror image on the partner net, except the tracks,
# stubs and vias of a pair whose tracks cross the axis, which cannot.
set design [hacora::read_design double_tail]
set layout [hacora::plan::layout $design]
set have {}
foreach shape [dict get $layout shapes] {
    dict set have $shape 1
}
set crossing {}
set unmatched 0
foreach shape [dict get $layout shapes] {
    lassign $shape layer net x1 y1 x2 y2
    set image [string map {-0.000 0.000} [list $layer [hacora::plan::partner $design $net] \
        [format %.3f [expr {-$x2}]] $y1 [format %.3f [expr {-$x1}]] $y2]]
    if {[dict exists $have $image]} continue
    if {[hacora::plan::partner $design $net] eq $net || $layer ni {metal2 metal3 via2 via3 metal4}} {
        incr unmatched
        puts "  no image: $shape"
    }
    dict set crossing $net 1
}
check "every shape of a net that is its own image, and every leaf row, mirrored ($unmatched not)" {$unmatched == 0}
check "only pairs cross ([lsort [dict keys $crossing]])" {[llength [dict keys $crossing]] % 2 == 0}

# the two nets of every pair have equal wire on every layer
set lengths [hacora::plan::lengths $layout]
set worst 0.0
foreach {left right} [dict get $design mirror] {
    foreach layer {metal1 metal2 metal3 metal4} {
        set a [expr {[dict exists $lengths $left $layer] ? [dict get $lengths $left $layer] : 0.0}]
        set b [expr {[dict exists $lengths $right $layer] ? [dict get $lengths $right $layer] : 0.0}]
        set worst [expr {max($worst, abs($a - $b))}]
    }
}
check [format "pairs have equal wire on every layer (largest difference %.3f um)" $worst] {$worst < 0.005}

# OUTLINE
set ring [lmap placement [dict get $layout placements] {
    if {[lindex $placement 0] ne "guard_ring_segment_p"} continue
    lrange $placement 1 2
}]
lassign [dict get $layout outline] x1 y1 x2 y2
check "outline starts at the ring" {abs($x1 - [tcl::mathfunc::min {*}[lmap point $ring {lindex $point 0}]]) < 1e-6 && $y1 == 0}

# WIRING FILE
file mkdir $root/build/test/plan
set estimate [hacora::plan::write_wiring double_tail $root/build/test/plan/double_tail.wiring]
set back [hacora::plan::read_wiring $root/build/test/plan/double_tail.wiring]
check "wiring file keeps every net" {[lsort [dict keys [dict get $back nets]]] eq [lsort [dict keys $estimate]]}
check "wiring file keeps fn" {abs([dict get $back nets fn total_fF] - [dict get $estimate fn total]) < 0.001}
check "outline in the wiring file" {abs([lindex [dict get $back outline] 0] - ($x2 - $x1)) < 0.001}

finish
