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
# stubs and vias of a pair whose tracks cross the axis, which cannot. Such a
# pair must have shapes of equal sizes instead, and the two nets of every
# pair equal wire on every layer. Each check returns its faults.
proc plan_shapes {layout} {
    if {![dict exists $layout shapes] || ![llength [dict get $layout shapes]]} {
        error "plan has no shapes"
    }
    foreach shape [dict get $layout shapes] {
        if {[llength $shape] != 6} {
            error "garbled shape '$shape'"
        }
        lassign $shape layer net x1 y1 x2 y2
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "garbled shape '$shape'"
            }
        }
        if {$x1 >= $x2 || $y1 >= $y2} {
            error "shape '$shape' has no area"
        }
    }
    return [dict get $layout shapes]
}

proc image {design shape} {
    lassign $shape layer net x1 y1 x2 y2
    return [string map {-0.000 0.000} [list $layer [hacora::plan::partner $design $net] \
        [format %.3f [expr {-$x2}]] [format %.3f $y1] [format %.3f [expr {-$x1}]] [format %.3f $y2]]]
}

# shapes without their image
proc unmatched {design layout} {
    set shapes [plan_shapes $layout]
    set have {}
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        dict set have [string map {-0.000 0.000} [list $layer $net \
            [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]]] 1
    }
    set result {}
    foreach shape $shapes {
        if {![dict exists $have [image $design $shape]]} {
            lappend result $shape
        }
    }
    return $result
}

proc crossing_nets {design layout} {
    return [lsort -unique [lmap shape [unmatched $design $layout] {lindex $shape 1}]]
}

proc mirror_faults {design layout} {
    set faults {}
    foreach shape [unmatched $design $layout] {
        lassign $shape layer net
        if {[hacora::plan::partner $design $net] eq $net || $layer ni {metal2 metal3 via2 via3 metal4}} {
            lappend faults "no image: $shape"
        }
    }
    return $faults
}

proc sizes {layout net} {
    set result {}
    foreach shape [plan_shapes $layout] {
        lassign $shape layer name x1 y1 x2 y2
        if {$name eq $net} {
            lappend result [format "%s %.3f %.3f" $layer [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        }
    }
    return [lsort $result]
}

# Each crossing net must have its partner crossing too, and the two must
# have the same shape sizes (a crossing pair cannot be reflected exactly).
proc crossing_faults {design layout} {
    set crossing [crossing_nets $design $layout]
    set faults {}
    foreach net $crossing {
        set partner [hacora::plan::partner $design $net]
        if {$partner eq $net} {
            lappend faults "$net crosses but is its own image"
        } elseif {$partner ni $crossing} {
            lappend faults "$net crosses but its partner $partner does not"
        }
    }
    foreach {left right} [dict get $design mirror] {
        if {$left ni $crossing && $right ni $crossing} continue
        set left_sizes [sizes $layout $left]
        set right_sizes [sizes $layout $right]
        if {$left_sizes ne $right_sizes} {
            set only_left [lmap size $left_sizes {expr {$size in $right_sizes ? [continue] : $size}}]
            set only_right [lmap size $right_sizes {expr {$size in $left_sizes ? [continue] : $size}}]
            lappend faults "$left and $right differ in shape sizes ($left: [lsort -unique $only_left];\
                $right: [lsort -unique $only_right]; [llength $left_sizes] against [llength $right_sizes] shapes)"
        }
    }
    return $faults
}

proc wire_differences {design layout} {
    plan_shapes $layout
    set lengths [hacora::plan::lengths $layout]
    set result {}
    foreach {left right} [dict get $design mirror] {
        foreach layer {metal1 metal2 metal3 metal4} {
            set a [expr {[dict exists $lengths $left $layer] ? [dict get $lengths $left $layer] : 0.0}]
            set b [expr {[dict exists $lengths $right $layer] ? [dict get $lengths $right $layer] : 0.0}]
            lappend result [list $left $right $layer [expr {abs($a - $b)}]]
        }
    }
    return $result
}

# Lengths are sums of 0.005 um grid steps, so the bound is half a step,
# which a one-step difference clears whatever the rounding.
proc wire_faults {design layout} {
    set faults {}
    foreach difference [wire_differences $design $layout] {
        lassign $difference left right layer length
        if {$length > 0.0025} {
            lappend faults [format "%s and %s differ by %.3f um on %s" $left $right $length $layer]
        }
    }
    return $faults
}

# Shapes of two nets on one layer that overlap or share a stretch of edge
proc short_faults {layout} {
    set layers {}
    foreach shape [plan_shapes $layout] {
        dict lappend layers [lindex $shape 0] $shape
    }
    set faults {}
    dict for {layer shapes} $layers {
        set active {}
        foreach shape [lsort -real -index 2 $shapes] {
            lassign $shape - net x1 y1 x2 y2
            set still {}
            foreach other $active {
                lassign $other - other_net other_x1 other_y1 other_x2 other_y2
                if {$other_x2 < $x1 - 1e-6} continue
                lappend still $other
                if {$other_net eq $net} continue
                set width [expr {min($x2, $other_x2) - max($x1, $other_x1)}]
                set height [expr {min($y2, $other_y2) - max($y1, $other_y1)}]
                if {$width > -1e-6 && $height > -1e-6 && $width + $height > 1e-6} {
                    lappend faults "short: $other and $shape"
                }
            }
            set active [lappend still $shape]
        }
    }
    return $faults
}

proc plan_faults {design layout} {
    return [dict create mirror [mirror_faults $design $layout] crossing [crossing_faults $design $layout] \
        wire [wire_faults $design $layout] shorts [short_faults $layout]]
}

# The names of the checks that found faults, each with its first fault
proc caught {faults} {
    set result {}
    dict for {name list} $faults {
        if {[llength $list]} {
            lappend result "$name: [lindex $list 0][expr {[llength $list] > 1 ? " and [expr {[llength $list] - 1}] more" : ""}]"
        }
    }
    return $result
}

set design [hacora::read_design double_tail]
set layout [hacora::plan::layout $design]
set faults [plan_faults $design $layout]
foreach name {mirror crossing wire shorts} {
    foreach fault [dict get $faults $name] {
        puts "  $name: $fault"
    }
}
check "every shape of a net that is its own image, and every leaf row, mirrored\
    ([llength [dict get $faults mirror]] not)" {![llength [dict get $faults mirror]]}
set crossing [crossing_nets $design $layout]
check "only pairs cross, with equal shape sizes ($crossing)" {![llength [dict get $faults crossing]] && [llength $crossing]}
set largest [tcl::mathfunc::max {*}[lmap difference [wire_differences $design $layout] {lindex $difference 3}]]
check [format "pairs have equal wire on every layer (largest difference %.3f um)" $largest] {![llength [dict get $faults wire]]}
check "no two nets meet on one layer" {![llength [dict get $faults shorts]]}

# EDITED COPIES
# Each fault is made on a copy of the plan and must be caught by the check
# named; the lines before each name every check that caught it.
proc edited {layout script} {
    dict set layout shapes [apply [list {shapes} $script] [dict get $layout shapes]]
    return $layout
}

# the index of the longest metal 3 shape of net
proc longest {layout net} {
    set best -1
    set index 0
    foreach shape [dict get $layout shapes] {
        lassign $shape layer name x1 y1 x2 y2
        if {$layer eq "metal3" && $name eq $net && ($best < 0 || $x2 - $x1 > $length)} {
            set best $index
            set length [expr {$x2 - $x1}]
        }
        incr index
    }
    return $best
}

proc moved {shape dx1 dy1 dx2 dy2} {
    lassign $shape layer net x1 y1 x2 y2
    return [list $layer $net [format %.3f [expr {$x1 + $dx1}]] [format %.3f [expr {$y1 + $dy1}]] \
        [format %.3f [expr {$x2 + $dx2}]] [format %.3f [expr {$y2 + $dy2}]]]
}

proc changed {layout index dx1 dy1 dx2 dy2} {
    set shapes [dict get $layout shapes]
    dict set layout shapes [lreplace $shapes $index $index [moved [lindex $shapes $index] $dx1 $dy1 $dx2 $dy2]]
    return $layout
}

# the nets given made to match their images, by adding the images of their
# unmatched shapes to the partner nets
proc matched {design layout nets} {
    set shapes [dict get $layout shapes]
    foreach shape [unmatched $design $layout] {
        if {[lindex $shape 1] in $nets} {
            lappend shapes [image $design $shape]
        }
    }
    dict set layout shapes $shapes
    return $layout
}

set fn_track [longest $layout fn]
set fp_track [longest $layout fp]
set clk_shape [lsearch -index 1 [dict get $layout shapes] clk]
set planted [list \
    "fn's longest metal 3 track up one pitch" [changed $layout $fn_track 0 0.63 0 0.63] shorts \
    "fn's longest metal 3 track down one pitch" [changed $layout $fn_track 0 -0.63 0 -0.63] shorts \
    "fn and qn matched to their images" [matched $design $layout {fn qn}] crossing \
    "fn's longest metal 3 track 0.005 um wider" [changed $layout $fn_track 0 0 0 0.005] crossing \
    "fp's longest metal 3 track 0.005 um wider" [changed $layout $fp_track 0 0 0 0.005] crossing \
    "fn's longest metal 3 track 0.005 um longer" [changed $layout $fn_track 0 0 0.005 0] wire \
    "fp's longest metal 3 track 0.005 um longer" [changed $layout $fp_track -0.005 0 0 0] wire \
    "a clk shape 0.005 um to the right" [changed $layout $clk_shape 0.005 0 0.005 0] mirror]
foreach {name copy expected} $planted {
    set found [plan_faults $design $copy]
    foreach line [caught $found] {
        puts "  $name, $line"
    }
    set names [lmap {check list} $found {expr {[llength $list] ? $check : [continue]}}]
    check "$name: caught by the $expected check (caught by: $names)" {[llength [dict get $found $expected]]}
}

refuses_script "plan without shapes" {plan_faults $design [dict remove $layout shapes]} "plan has no shapes"
refuses_script "plan with no shape" {plan_faults $design [dict replace $layout shapes {}]} "plan has no shapes"
refuses_script "shape of five fields" {
    plan_faults $design [edited $layout {lreplace $shapes 0 0 [lrange [lindex $shapes 0] 0 4]}]
} "garbled shape*"
refuses_script "shape with a word for a coordinate" {
    plan_faults $design [edited $layout {lreplace $shapes 0 0 [lreplace [lindex $shapes 0] 2 2 left]}]
} "garbled shape*"
refuses_script "shape without area" {
    plan_faults $design [edited $layout {lreplace $shapes 0 0 [lreplace [lindex $shapes 0] 4 4 [lindex $shapes 0 2]]}]
} "*has no area"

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
