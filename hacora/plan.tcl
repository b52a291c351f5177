namespace eval hacora::plan {
    variable track_pitch 0.63       ;# metal 3 width 0.33 and spacing 0.3
    variable track_width 0.33
    variable track_space 0.3
    variable min_track 0.75          ;# metal 3 length for its area rule at 0.33 um wide
    variable spine_pitch 0.63       ;# metal 4 pads 0.33 and spacing 0.3
    variable stub_width 0.28
    variable stub_clearance 0.325   ;# track centre to a via 1 pad of another net: pad half and a space
    variable tap_clearance 0.83     ;# gate pads of one row to the bottom of the next, across its tap row
    variable ring_clearance 0.485   ;# outermost metal to the ring centre: space, via pad and half the ring
    variable ring_gap 0.13          ;# between the substrate ring and the n-well
    variable well_margin 0.22       ;# n-well beyond the n-tap ring
}

# SHAPES
# The plan is a list of rectangles, each with its layer and net, and a list
# of leaf placements with the nets of their pins. The painter draws exactly
# these, and the wiring estimate reads them.
proc hacora::plan::rect {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc hacora::plan::snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc hacora::plan::place {leaf x y orientation pins} {
    variable placements
    lappend placements [list $leaf [snap $x] [snap $y] $orientation $pins]
}

proc hacora::plan::via1 {net x y} {
    rect metal1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 $net [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 $net [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hacora::plan::via2 {net x y} {
    rect metal2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 $net [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 $net [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal 3 must extend 0.03 past via 3 on two opposite sides
proc hacora::plan::via3 {net x y} {
    rect metal3 $net [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect metal4 $net [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hacora::plan::stub {net x y1 y2} {
    variable stub_width
    set half [expr {$stub_width / 2.0}]
    rect metal2 $net [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hacora::plan::round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# RING
# A closed ring of segments, outer size width by height: horizontal ones
# along the bottom and the top, vertical ones (turned by 270) overlapping them
# at the corners. The last segment of a side overlaps the one before it where
# the side is not a whole number of segments.
proc hacora::plan::ring {leaf net x0 y0 width height} {
    set length $units::segment_length
    set ring_width $units::segment_width
    set top [expr {$y0 + $height - $ring_width}]
    foreach x [steps $width $length] {
        place $leaf [expr {$x0 + $x}] $y0 "" [list tap $net]
        place $leaf [expr {$x0 + $x}] $top "" [list tap $net]
    }
    foreach y [steps $height $length] {
        place $leaf [expr {$x0 + $ring_width}] [expr {$y0 + $y}] 270 [list tap $net]
        place $leaf [expr {$x0 + $width}] [expr {$y0 + $y}] 270 [list tap $net]
    }
}

# The least ring side of at least extent whose last segment overlaps the one
# before by nothing or by little enough that their contacts (0.36 um long,
# 0.19 um apart at least) stay apart: contacts of two subcells may not overlap.
proc hacora::plan::ring_extent {extent} {
    set length $units::segment_length
    set whole [expr {floor($extent / $length + 1e-6) * $length}]
    if {$extent - $whole < 1e-6} {
        return $whole
    }
    return [expr {max($extent, $whole + 0.56)}]
}

proc hacora::plan::steps {extent length} {
    set count [expr {int(ceil($extent / $length - 1e-6))}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {min($i * $length, $extent - $length)}]
    }
    return $result
}

# MIRROR
# The cell is drawn mirror-symmetric about a vertical axis at x = 0, with the
# two nets of each pair (design variable 'mirror', left net first) exchanged
# by the mirror. A row must be its own mirror image or that of another row.
proc hacora::plan::partner {design net} {
    set pairs [dict get $design mirror]
    foreach {left right} $pairs {
        if {$net eq $left} {
            return $right
        }
        if {$net eq $right} {
            return $left
        }
    }
    return $net
}

proc hacora::plan::mirror_sequence {design row} {
    set mirrored {}
    set index 0
    foreach item [lreverse [dict get $row sequence]] {
        if {$index % 2 == 0} {
            lappend mirrored [partner $design $item]
        } elseif {[llength $item] == 2} {
            lappend mirrored [list [lindex $item 0] [partner $design [lindex $item 1]]]
        } else {
            lappend mirrored $item
        }
        incr index
    }
    return $mirrored
}

# The mirror is checked on nets and leaf roles: routing needs the former,
# and a finger of another size in the same role is left to the benches.
proc hacora::plan::roles {sequence} {
    set index 0
    set result {}
    foreach item $sequence {
        if {$index % 2 == 0} {
            lappend result $item
        } else {
            lappend result [list [units::leaf [lindex $item 0] role] {*}[lrange $item 1 end]]
        }
        incr index
    }
    return $result
}

proc hacora::plan::check_mirror {design} {
    set sequences {}
    dict for {name row} [dict get $design rows] {
        dict set sequences $name [roles [dict get $row sequence]]
    }
    dict for {name row} [dict get $design rows] {
        set image [roles [mirror_sequence $design $row]]
        set found 0
        dict for {other sequence} $sequences {
            if {$sequence eq $image} {
                set found 1
            }
        }
        if {!$found} {
            error "plan: row $name has no mirror image among the rows"
        }
    }
}

# PLAN
# Rows, channels, spines and track levels, in um, before anything is painted.
proc hacora::plan::plan {design} {
    variable track_pitch
    variable spine_pitch
    variable stub_clearance
    variable tap_clearance

    check_mirror $design
    set pitch $units::pitch
    set rows [dict get $design rows]
    set names [dict keys $rows]
    set count [llength $names]

    # rows, centred on the axis
    set info {}
    set well_row -1
    set index 0
    foreach name $names {
        set spec [dict get $rows $name]
        set fingers [dict get $spec fingers]
        # common bottom edge, row as tall as its widest; mixed widths fail DRC at the narrow gate pads
        set widths [lsort -real -decreasing [lmap finger $fingers {units::leaf [dict get $finger kind] width}]]
        set contacts [list [dict get [lindex $fingers 0] left]]
        foreach finger $fingers {
            lappend contacts [dict get $finger right]
        }
        set slots [llength $fingers]
        set polarity [dict get $spec polarity]
        if {$polarity eq "p" && $well_row < 0} {
            set well_row $index
        }
        if {$polarity eq "n" && $well_row >= 0} {
            error "plan: nfet row $name above the pfet rows"
        }
        dict set info $name [dict create width [lindex $widths 0] contacts $contacts \
            left [expr {-$slots * $pitch / 2.0}] half [expr {$slots * $pitch / 2.0}] \
            rail [dict get $spec rail] polarity $polarity fingers $fingers]
        incr index
    }
    if {$well_row <= 0} {
        error "plan: the cell needs nfet rows below pfet rows"
    }

    # pins of each channel; channel k lies below row k and holds the gates
    # of row k - 1 and the contacts of row k
    set channels {}
    for {set k 0} {$k <= $count} {incr k} {
        set pins {}
        if {$k > 0} {
            set row [dict get $info [lindex $names [expr {$k - 1}]]]
            foreach finger [dict get $row fingers] {
                if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
                set x [expr {[dict get $row left] + ([dict get $finger slot] + 0.5) * $pitch}]
                dict lappend pins [dict get $finger gate] gates $x
            }
        }
        if {$k < $count} {
            set row [dict get $info [lindex $names $k]]
            set position 0
            foreach net [dict get $row contacts] {
                if {$net ne [dict get $row rail]} {
                    dict lappend pins $net contacts [expr {[dict get $row left] + $position * $pitch}]
                }
                incr position
            }
        }
        # a net's gates and contacts as two lists
        set merged {}
        dict for {net list} $pins {
            set gates {}
            set contacts {}
            foreach {kind x} $list {
                lappend $kind $x
            }
            dict set merged $net [dict create gates $gates contacts $contacts]
        }
        lappend channels $merged
    }

    # spines: nets in more than one channel, and signal ports
    set span {}
    set k 0
    foreach channel $channels {
        foreach net [dict keys $channel] {
            if {[dict exists $span $net]} {
                dict set span $net [list [lindex [dict get $span $net] 0] $k]
            } else {
                dict set span $net [list $k $k]
            }
        }
        incr k
    }
    foreach port [dict get $design ports] {
        if {$port ni {vdd vss} && ![dict exists $span $port]} {
            error "plan: port $port reaches no finger"
        }
    }
    set needed {}
    dict for {net range} $span {
        if {[lindex $range 1] > [lindex $range 0] || $net in [dict get $design ports]} {
            lappend needed $net [partner $design $net]
        }
    }
    set spines [place_spines $design $channels $span $needed]
    set outer 0
    dict for {name row} $info {
        set outer [expr {max($outer, [dict get $row half] + 0.165)}]
    }
    dict for {net xs} $spines {
        foreach x $xs {
            set outer [expr {max($outer, abs($x) + 0.165)}]
        }
    }

    # track levels, one packing for each channel
    set levels {}
    set crossings {}
    foreach channel $channels {
        lappend levels [pack $design $channel $spines crossings]
    }

    # heights: bottom ring, then channel and row in turn; tracks may run over
    # the tap row of the row above, and that row stands clear of the gates
    # below by the tap row and of the tracks by their via pads
    set ring_width $units::segment_width
    set row_y {}
    set track_y {}
    set tap_bottom 0
    set first [expr {$ring_width + $track_pitch / 2.0}]
    set below_top [expr {$ring_width + 0.3}]
    for {set k 0} {$k <= $count} {incr k} {
        set tracks {}
        set y $first
        foreach level [lindex $levels $k] {
            foreach item $level {
                lassign $item net x1 x2 kind low high
                lappend tracks [list $net $x1 $x2 $y $kind $low $high]
            }
            set y [expr {$y + $track_pitch}]
        }
        lappend track_y $tracks
        set last [expr {$y - $track_pitch}]
        if {$k < $count} {
            set name [lindex $names $k]
            set y [expr {max($last + $stub_clearance, $below_top + $tap_clearance)}]
            dict set row_y $name $y
            if {$k == $well_row} {
                set tap_bottom [expr {$y - 0.75}]
            }
            set below_top [expr {$y + [dict get $info $name width] + $units::gate_top}]
            set first [expr {$below_top + $stub_clearance}]
        }
    }
    set tap_top [expr {max($last + $track_pitch / 2.0, $below_top + 0.1 + $ring_width)}]

    return [dict create names $names info $info spines $spines outer $outer \
        row_y $row_y track_y $track_y well_row $well_row tap_bottom $tap_bottom tap_top $tap_top]
}

# SPINES
# Spines are metal 4 and run over the rows, which hold nothing above metal 2,
# so a spine can stand where its tracks are shortest. A pair of nets takes
# places mirrored about the axis, a net that is its own image takes the axis
# or, where that is taken, a mirrored pair of places. Two self-symmetric
# spines never run side by side: clk and clkb would couple strongly.
proc hacora::plan::place_spines {design channels span needed} {
    variable spine_pitch
    set grid [expr {$units::pitch / 2.0}]

    set candidates {}
    foreach {left right} [dict get $design mirror] {
        if {$left ni $needed} continue
        lassign [dict get $span $left] low high
        lappend candidates [list $left $right $low $high]
    }
    foreach net [lsort [dict keys $span]] {
        if {[partner $design $net] ne $net || $net ni $needed} continue
        lappend candidates [list $net $net {*}[dict get $span $net]]
    }
    set candidates [lsort -command {apply {{a b} {
        set order [expr {([lindex $b 3] - [lindex $b 2]) - ([lindex $a 3] - [lindex $a 2])}]
        expr {$order ? $order : [string compare [lindex $a 0] [lindex $b 0]]}
    }}} $candidates]

    set reach 0
    foreach channel $channels {
        dict for {net kinds} $channel {
            foreach x [concat [dict get $kinds gates] [dict get $kinds contacts]] {
                set reach [expr {max($reach, abs($x))}]
            }
        }
    }
    set steps [expr {int(ceil($reach / $grid))}]

    set placed {}
    set spines {}
    foreach candidate $candidates {
        lassign $candidate left right low high
        set self [expr {$left eq $right}]
        set options {}
        for {set i -$steps} {$i <= $steps} {incr i} {
            set x [expr {$i * $grid}]
            if {$self} {
                set xs [expr {$i == 0 ? [list 0.0] : [list [expr {-abs($x)}] [expr {abs($x)}]]}]
                if {$i < 0} continue
            } else {
                if {abs($x) < $grid - 1e-6} continue
                set xs [list $x]
            }
            set others [expr {$self ? {} : [list [expr {-$x}]]}]
            if {![spine_free $placed [concat $xs $others] $low $high $self]} continue
            lappend options [list [spine_cost $channels $left $xs] [expr {abs($x)}] $x $xs]
        }
        if {![llength $options]} {
            error "plan: no free place for the spine of $left"
        }
        lassign [lindex [lsort -real -index 0 [lsort -real -index 1 $options]] 0] - - x xs
        if {$self} {
            dict set spines $left $xs
            foreach place $xs {
                lappend placed [list $place $low $high 1]
            }
        } else {
            dict set spines $left [list $x]
            dict set spines $right [list [expr {-$x}]]
            lappend placed [list $x $low $high 0] [list [expr {-$x}] $low $high 0]
        }
    }
    return $spines
}

# Whether spines at xs clear every placed spine whose channels they share.
proc hacora::plan::spine_free {placed xs low high self} {
    variable spine_pitch
    foreach x $xs {
        foreach other $placed {
            lassign $other other_x other_low other_high other_self
            if {$low > $other_high || $other_low > $high} continue
            set gap [expr {abs($x - $other_x)}]
            if {$gap < $spine_pitch - 1e-6 || ($self && $other_self && $gap < 2 * $spine_pitch - 1e-6)} {
                return 0
            }
        }
    }
    return 1
}

# Metal 3 that spines at xs add to the tracks of net, beyond its pins.
proc hacora::plan::spine_cost {channels net xs} {
    set cost 0.0
    foreach channel $channels {
        if {![dict exists $channel $net]} continue
        set pins [concat [dict get $channel $net gates] [dict get $channel $net contacts]]
        set all [concat $pins $xs]
        set cost [expr {$cost + ([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]) \
            - ([tcl::mathfunc::max {*}$pins] - [tcl::mathfunc::min {*}$pins])}]
    }
    return $cost
}

# TRACK PACKING
# A net runs from its spine (or spines) to its farthest pin. Tracks share a
# level where metal 3 spacing allows. Each is placed with its mirror image and
# in an order that the mirror does not change, so that a channel and its
# mirror image pack alike. A track that overlaps its own mirror image (a
# crossing pair) takes the level above it, the pair alternating which net
# goes first from one crossing to the next.
#
# Gate stubs rise from the row below and contact stubs fall from the row
# above, so where a gate and a contact of two nets are nearer than two stubs
# can pass, the gate's track must lie below the contact's.
proc hacora::plan::pack {design pins spines crossing} {
    upvar 1 $crossing crossings

    # a gate and a contact of one net side by side cannot both reach one
    # track, their via pads being too close
    set split {}
    dict for {net kinds} $pins {
        if {[near [dict get $kinds gates] [dict get $kinds contacts] 1]} {
            lappend split $net
        }
    }
    while {1} {
        set start $crossings
        set result [pack_once $design $pins $spines $split crossings]
        if {[lindex $result 0] eq "levels"} {
            return [lindex $result 1]
        }
        # a net whose gates and contacts cannot share one track gets one for
        # each, both reaching its spine
        set more 0
        foreach net [lindex $result 1] {
            if {$net ni $split && [llength [dict get $pins $net gates]] && [llength [dict get $pins $net contacts]]} {
                lappend split $net
                set more 1
            }
        }
        if {!$more} {
            error "plan: no level order suits the tracks [lindex $result 1]"
        }
        set crossings $start
    }
}

proc hacora::plan::pack_once {design pins spines split crossing} {
    variable track_space
    variable min_track
    upvar 1 $crossing crossings
    set pitch $track_space
    set segments {}
    dict for {net kinds} $pins {
        set parts [list both [concat [dict get $kinds gates] [dict get $kinds contacts]]]
        if {$net in $split} {
            set parts [list gates [dict get $kinds gates] contacts [dict get $kinds contacts]]
        }
        foreach {kind xs} $parts {
            if {[dict exists $spines $net]} {
                lappend xs {*}[dict get $spines $net]
            }
            set low [tcl::mathfunc::min {*}$xs]
            set high [tcl::mathfunc::max {*}$xs]
            set low_end [track_end $spines $net $low]
            set high_end [track_end $spines $net $high]
            # a short track grows evenly to the metal 3 area rule (0.24 um2)
            set short [expr {($min_track - ($high - $low + $low_end + $high_end)) / 2.0}]
            if {$short > 0} {
                set low_end [expr {$low_end + $short}]
                set high_end [expr {$high_end + $short}]
            }
            lappend segments [list $net $low $high $kind $low_end $high_end]
        }
    }

    # by length, then by a name shared with the mirror image
    set keyed {}
    foreach segment $segments {
        lassign $segment net low high kind
        set image [list [partner $design $net] [expr {-$high}] [expr {-$low}] $kind]
        set names [lsort [list [format "%s %.3f %.3f %s" {*}$segment] [format "%s %.3f %.3f %s" {*}$image]]]
        lappend keyed [list [self_symmetric $design $segment] [format %.3f [expr {$high - $low}]] [lindex $names 0] $segment $image]
    }
    set keyed [lsort -real -decreasing -index 1 [lsort -index 2 $keyed]]

    set levels {}
    set placed {}
    foreach entry $keyed {
        lassign $entry - - - segment image
        if {[contains $placed $segment]} continue
        set group [list $segment]
        set other [find $segments $image]
        if {$other ne "" && $other ne $segment && ![contains $placed $other]} {
            lappend group $other
        }
        set orders [list $group]
        set stacked 0
        if {[llength $group] == 2 && [overlaps [lindex $group 0] [lindex $group 1] $pitch]} {
            set stacked 1
            set group [lsort -index 0 $group]
            # each pair alternates over its own crossings
            set key [lsort [lmap member $group {lindex $member 0}]]
            dict incr crossings $key
            if {[dict get $crossings $key] % 2 == 0} {
                set group [lreverse $group]
            }
            # supply shields above and below, so that both nets see the same neighbours
            set shield [list @shield -1e6 1e6 shield]
            set orders [list [list $shield {*}$group $shield] [list $shield {*}[lreverse $group] $shield]]
        }
        set result ""
        foreach apart {1 0} {
            foreach order $orders {
                set result [settle $design $pins $levels $order $stacked $pitch $apart]
                if {$result ne ""} break
            }
            if {$result ne ""} break
        }
        if {$result eq ""} {
            return [list failed [lmap member $group {lindex $member 0}]]
        }
        set levels $result
        lappend placed {*}$group
    }
    return [list levels $levels]
}

# The levels with the group added: in the lowest existing levels that take it,
# else in new levels inserted as high as the stub order allows; "" if none.
# With apart set, the tracks of two self-symmetric nets (the clocks, the
# tails) are kept off neighbouring levels where they run side by side; pack
# drops the rule for a group that cannot be placed under it.
proc hacora::plan::settle {design pins levels group stacked pitch apart} {
    set count [llength $levels]
    set offsets {}
    set index 0
    foreach member $group {
        lappend offsets [expr {$stacked ? $index : 0}]
        incr index
    }
    set span [expr {[lindex $offsets end] + 1}]

    for {set start 0} {$start < $count} {incr start} {
        set trial $levels
        while {[llength $trial] < $start + $span} {
            lappend trial {}
        }
        if {[admit $design $pins trial $group $offsets $start $pitch 1 $apart]} {
            return $trial
        }
    }
    # new levels never split a crossing pair from its shields
    set shields {}
    set level 0
    foreach items $levels {
        if {"@shield" in [lmap item $items {lindex $item 0}]} {
            lappend shields $level
        }
        incr level
    }
    for {set start $count} {$start >= 0} {incr start -1} {
        set inside 0
        foreach {low high} $shields {
            if {$start > $low && $start <= $high} {
                set inside 1
            }
        }
        if {$inside} continue
        set trial [lrange $levels 0 [expr {$start - 1}]]
        for {set i 0} {$i < $span} {incr i} {
            lappend trial {}
        }
        lappend trial {*}[lrange $levels $start end]
        if {[admit $design $pins trial $group $offsets $start $pitch 0 $apart]} {
            return $trial
        }
    }
    return ""
}

# Adds the group to the levels in trial if metal 3 spacing and stub order allow.
proc hacora::plan::admit {design pins trial group offsets start pitch share apart} {
    upvar 1 $trial levels
    set wanted {}
    foreach member $group offset $offsets {
        set level [expr {$start + $offset}]
        if {$share && ![fits $levels $level $member $pitch]} {
            return 0
        }
        if {$apart && [self_symmetric $design $member]} {
            foreach side {-1 1} {
                foreach item [lindex $levels [expr {$level + $side}]] {
                    if {[lindex $item 0] ne [lindex $member 0] && [self_symmetric $design $item]
                            && [overlaps $item $member 0]} {
                        return 0
                    }
                }
            }
        }
        lappend wanted [list $member $level]
    }
    set level 0
    foreach items $levels {
        foreach item $items {
            foreach pair $wanted {
                lassign $pair member at
                if {![in_order $pins $member $at $item $level]} {
                    return 0
                }
            }
        }
        incr level
    }
    foreach first $wanted {
        foreach second $wanted {
            if {![in_order $pins {*}$first {*}$second]} {
                return 0
            }
        }
    }
    foreach pair $wanted {
        lassign $pair member at
        lset levels $at [concat [lindex $levels $at] [list $member]]
    }
    return 1
}

proc hacora::plan::self_symmetric {design segment} {
    set net [lindex $segment 0]
    return [expr {$net ne "@shield" && [partner $design $net] eq $net}]
}

# Whether tracks at these levels keep every gate stub of the one below every
# nearby contact stub of the other.
proc hacora::plan::in_order {pins first first_level second second_level} {
    lassign $first a - - a_kind
    lassign $second b - - b_kind
    if {($a eq $b && "both" in [list $a_kind $b_kind]) || ![dict exists $pins $a] || ![dict exists $pins $b]} {
        return 1
    }
    set a_gates [expr {$a_kind eq "contacts" ? {} : [dict get $pins $a gates]}]
    set a_contacts [expr {$a_kind eq "gates" ? {} : [dict get $pins $a contacts]}]
    set b_gates [expr {$b_kind eq "contacts" ? {} : [dict get $pins $b gates]}]
    set b_contacts [expr {$b_kind eq "gates" ? {} : [dict get $pins $b contacts]}]
    set same [expr {$a eq $b}]
    if {[near $a_gates $b_contacts $same] && $first_level >= $second_level} {
        return 0
    }
    if {[near $a_contacts $b_gates $same] && $first_level <= $second_level} {
        return 0
    }
    return 1
}

# two stubs of width 0.28 and their spacing; stubs of one net may coincide
proc hacora::plan::near {xs others {same 0}} {
    foreach x $xs {
        foreach other $others {
            set distance [expr {abs($x - $other)}]
            if {$distance < 0.42 - 1e-6 && !($same && $distance < 1e-6)} {
                return 1
            }
        }
    }
    return 0
}

# Whether two tracks are nearer than space, their ends included; with no
# space, whether their pins overlap.
proc hacora::plan::overlaps {first second space} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    lassign $first - a1 a2 - a_low a_high
    lassign $second - b1 b2 - b_low b_high
    if {$space > 0} {
        set a1 [expr {$a1 - ($a_low eq "" ? $half : $a_low)}]
        set a2 [expr {$a2 + ($a_high eq "" ? $half : $a_high)}]
        set b1 [expr {$b1 - ($b_low eq "" ? $half : $b_low)}]
        set b2 [expr {$b2 + ($b_high eq "" ? $half : $b_high)}]
    }
    return [expr {$a1 < $b2 + $space - 1e-6 && $a2 > $b1 - $space + 1e-6}]
}

# How far a track runs past its end at x: further where a via 3 lands there,
# which metal 3 must overlap by 0.03 um along the track.
proc hacora::plan::track_end {spines net x} {
    variable track_width
    if {[dict exists $spines $net]} {
        foreach spine [dict get $spines $net] {
            if {abs($spine - $x) < 1e-6} {
                return 0.19
            }
        }
    }
    return [expr {$track_width / 2.0}]
}

proc hacora::plan::fits {levels level segment pitch} {
    foreach item [lindex $levels $level] {
        if {[overlaps $item $segment $pitch]} {
            return 0
        }
    }
    return 1
}

proc hacora::plan::find {segments wanted} {
    lassign $wanted net low high kind
    foreach segment $segments {
        lassign $segment name x1 x2 part
        if {$name eq $net && $part eq $kind && abs($x1 - $low) < 1e-6 && abs($x2 - $high) < 1e-6} {
            return $segment
        }
    }
    return ""
}

proc hacora::plan::contains {segments segment} {
    return [expr {[find $segments $segment] ne ""}]
}

# LAYOUT
# Every leaf, rectangle and port label of the cell, in um.
proc hacora::plan::layout {design} {
    variable track_width
    variable well_margin
    variable ring_gap
    variable ring_clearance
    variable shapes {}
    variable placements {}
    set labels {}

    set plan [plan $design]
    set pitch $units::pitch
    set names [dict get $plan names]
    set info [dict get $plan info]
    set spines [dict get $plan spines]
    set length $units::segment_length
    set ring_width $units::segment_width

    # n-tap ring and well, centred
    set tap_bottom [dict get $plan tap_bottom]
    set tap_half [expr {[ring_extent [expr {2 * [round_up [expr {[dict get $plan outer] + $ring_clearance + $ring_width / 2.0}] 0.01]}]] / 2.0}]
    set tap_top [expr {$tap_bottom + [ring_extent [round_up [expr {max([dict get $plan tap_top], $tap_bottom + $length) - $tap_bottom}] 0.01]]}]
    ring guard_ring_segment_n vdd [expr {-$tap_half}] $tap_bottom [expr {2 * $tap_half}] [expr {$tap_top - $tap_bottom}]
    rect nwell vdd [expr {-$tap_half - $well_margin}] [expr {$tap_bottom - $well_margin}] \
        [expr {$tap_half + $well_margin}] [expr {$tap_top + $well_margin}]

    # substrate ring, centred
    set outer_half [expr {[ring_extent [expr {2 * ($tap_half + $well_margin + $ring_gap + $ring_width)}]] / 2.0}]
    set outer_top [ring_extent [expr {$tap_top + $well_margin + $ring_gap + $ring_width}]]
    ring guard_ring_segment_p vss [expr {-$outer_half}] 0 [expr {2 * $outer_half}] $outer_top

    # rows, rails and stubs
    set count [llength $names]
    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $names $k]
        set row [dict get $info $name]
        set y [dict get $plan row_y $name]
        set rail [dict get $row rail]
        set left [dict get $row left]
        foreach finger [dict get $row fingers] {
            set x [expr {$left + [dict get $finger slot] * $pitch}]
            set kind [dict get $finger kind]
            set drawing [units::leaf $kind drawing]
            if {[units::leaf $kind role] eq "dummy"} {
                set side [expr {[dict get $finger mirrored] ? "left" : "right"}]
                set pins [list rail $rail sd [dict get $finger $side]]
            } else {
                set pins [list g [dict get $finger gate] sd1 [dict get $finger left] sd2 [dict get $finger right]]
            }
            if {[dict get $finger mirrored]} {
                place $drawing [expr {$x + $pitch}] $y h $pins
            } else {
                place $drawing $x $y "" $pins
            }
        }

        # rail under the row, out to the ring on both sides, over a row of
        # tap segments that keeps every device near a tap; the first pfet row
        # stands on the bottom of the n-tap ring instead
        set ring_half [expr {$rail eq "vss" ? $outer_half : $tap_half}]
        rect metal1 $rail [expr {0.2 - $ring_half}] [expr {$y - 0.69}] [expr {$ring_half - 0.2}] [expr {$y - 0.4}]
        set segments [expr {int(floor(2 * ($ring_half - $ring_width - 0.4) / $length))}]
        if {$k == [dict get $plan well_row]} {
            set segments 0
        }
        set leaf [expr {$rail eq "vss" ? "guard_ring_segment_p" : "guard_ring_segment_n"}]
        for {set i 0} {$i < $segments} {incr i} {
            place $leaf [expr {($i - $segments / 2.0) * $length}] [expr {$y - 0.75}] "" [list tap $rail]
        }

        set below [lindex [dict get $plan track_y] $k]
        set position 0
        foreach net [dict get $row contacts] {
            set x [expr {$left + $position * $pitch}]
            if {$net eq $rail} {
                rect metal1 $net [expr {$x - 0.13}] [expr {$y - 0.69}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            } else {
                set track [track_at $below $net $x contacts]
                via1 $net $x [expr {$y + 0.16}]
                stub $net $x [expr {$y + 0.16}] [crossing_end $design $below $net $x $track min]
                via2 $net $x $track
            }
            incr position
        }

        set above [lindex [dict get $plan track_y] [expr {$k + 1}]]
        foreach finger [dict get $row fingers] {
            if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
            set x [expr {$left + ([dict get $finger slot] + 0.5) * $pitch}]
            set pad [expr {$y + [units::leaf [dict get $finger kind] width] + $units::gate_pad}]
            set net [dict get $finger gate]
            set track [track_at $above $net $x gates]
            via1 $net $x $pad
            stub $net $x $pad [crossing_end $design $above $net $x $track max]
            via2 $net $x $track
        }
    }

    # tracks, with a via to each spine they reach
    set reach {}
    set k -1
    foreach tracks [dict get $plan track_y] {
        incr k
        foreach track $tracks {
            lassign $track net x1 x2 y - low high
            set half_width [expr {$track_width / 2.0}]
            if {$net eq "@shield"} {
                set inside [expr {$k <= [dict get $plan well_row]}]
                set edge [expr {($inside ? $outer_half : $tap_half) - $ring_width / 2.0}]
                set supply [expr {$inside ? "vss" : "vdd"}]
                rect metal3 $supply [expr {-$edge - $half_width}] [expr {$y - $half_width}] \
                    [expr {$edge + $half_width}] [expr {$y + $half_width}]
                foreach x [list [expr {-$edge}] $edge] {
                    via2 $supply $x $y
                    via1 $supply $x $y
                }
                continue
            }
            rect metal3 $net [expr {$x1 - $low}] [expr {$y - $half_width}] \
                [expr {$x2 + $high}] [expr {$y + $half_width}]
            if {[dict exists $spines $net]} {
                foreach x [dict get $spines $net] {
                    if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
                        via3 $net $x $y
                        dict lappend reach [list $net $x] $y
                    }
                }
            }
        }
    }

    # spines, at least long enough for the metal 4 area rule; the two spines
    # of a pair run over the same height, so that they are mirror images
    dict for {net xs} $spines {
        foreach x $xs {
            if {![dict exists $reach [list $net $x]]} {
                error "plan: the spine of $net at x = $x reaches no track"
            }
        }
    }
    dict for {net xs} $spines {
        set image [partner $design $net]
        set ys {}
        foreach member [list $net $image] {
            foreach x [dict get $spines $member] {
                lappend ys {*}[dict get $reach [list $member $x]]
            }
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
        set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.165, $low + 0.8)}]
        foreach x $xs {
            rect metal4 $net [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
        }
    }
    foreach port [dict get $design ports] {
        if {$port eq "vss"} {
            lappend labels [list vss metal1 [expr {-$outer_half}] 0.06 $outer_half 0.35]
        } elseif {$port eq "vdd"} {
            lappend labels [list vdd metal1 [expr {-$tap_half}] [expr {$tap_bottom + 0.06}] $tap_half [expr {$tap_bottom + 0.35}]]
        } else {
            set x [lindex [dict get $spines $port] 0]
            set ys [dict get $reach [list $port $x]]
            lappend labels [list $port metal4 [expr {$x - 0.165}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
                [expr {$x + 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]]
        }
    }
    return [dict create cell [dict get $design cell] outline [list [expr {-$outer_half}] 0 $outer_half $outer_top] \
        placements $placements shapes $shapes labels $labels]
}

# Where a stub ends. A stub of a crossing pair runs on past its own track to
# the level of the other net's, so that both nets of the pair have stubs of
# one length and see the same stubs beside them.
proc hacora::plan::crossing_end {design tracks net x y direction} {
    set image [partner $design $net]
    if {$image eq $net} {
        return $y
    }
    set own {}
    foreach track $tracks {
        lassign $track name x1 x2 level kind
        if {$name eq $net && abs($level - $y) < 1e-6 && $x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
            set own [list $x1 $x2 $kind]
        }
    }
    foreach track $tracks {
        lassign $track name x1 x2 level kind
        if {$name eq $image && [llength $own] && $kind eq [lindex $own 2]
                && $x1 < [lindex $own 1] && $x2 > [lindex $own 0]} {
            return [expr {$direction eq "min" ? min($y, $level) : max($y, $level)}]
        }
    }
    return $y
}

# the level of the track of net that covers x and serves pins of this kind
proc hacora::plan::track_at {tracks net x kind} {
    foreach track $tracks {
        lassign $track name x1 x2 y part
        if {$name eq $net && $part in [list both $kind] && $x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
            return $y
        }
    }
    error "plan: no track of $net reaches x = $x"
}


# WIRING
# Every wiring shape of the cell with its net: the plan's own and those of
# each leaf, moved to its place and named by the nets of its pins.
proc hacora::plan::flat_shapes {layout folder} {
    set leaves {}
    set flat [dict get $layout shapes]
    foreach placement [dict get $layout placements] {
        lassign $placement leaf x y orientation pins
        if {![dict exists $leaves $leaf]} {
            dict set leaves $leaf [hacora::wiring::read_leaf [file join $folder $leaf.mag]]
        }
        foreach shape [dict get $leaves $leaf] {
            lassign $shape layer pin x1 y1 x2 y2
            if {![dict exists $pins $pin]} {
                error "plan: leaf $leaf has a pin $pin that the plan does not name"
            }
            switch -- $orientation {
                "" {set box [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]}
                h {set box [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]}
                270 {set box [list [expr {$x - $y2}] [expr {$y + $x1}] [expr {$x - $y1}] [expr {$y + $x2}]]}
                default {error "plan: orientation $orientation of $leaf is not known"}
            }
            lappend flat [list $layer [dict get $pins $pin] {*}[lmap value $box {snap $value}]]
        }
    }
    return $flat
}

# Each net's wiring capacitance from the plan and its leaves (doc/wiring.md).
proc hacora::plan::estimate {layout} {
    variable ::hacora::root
    set shapes [flat_shapes $layout [file join $root cells]]
    return [hacora::wiring::estimate $shapes [hacora::wiring::read_tech]]
}

# Wire length per layer of each net, from the plan's own shapes.
proc hacora::plan::lengths {layout} {
    set lengths {}
    foreach shape [dict get $layout shapes] {
        lassign $shape layer net x1 y1 x2 y2
        if {$layer ni {metal1 metal2 metal3 metal4}} continue
        set before [expr {[dict exists $lengths $net $layer] ? [dict get $lengths $net $layer] : 0.0}]
        dict set lengths $net $layer [expr {$before + max($x2 - $x1, $y2 - $y1)}]
    }
    return $lengths
}

# Writes the plan's outline and each net's wiring: capacitance in fF (all of
# it, and the part to the substrate) and wire length in um per layer.
proc hacora::plan::write_wiring {cell path} {
    set design [hacora::read_design $cell]
    set layout [layout $design]
    set estimate [estimate $layout]
    set lengths [lengths $layout]
    lassign [dict get $layout outline] x1 y1 x2 y2

    set lines [list "# $cell: generated by Hacora (hacora/plan.tcl) from designs/$cell.tcl and the leaves" \
        "# Wiring estimate from the extraction values of the kit's Magic tech file." \
        [format "outline %.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]] \
        "net total_fF ground_fF metal1_um metal2_um metal3_um metal4_um"]
    foreach net [lsort [dict keys $estimate]] {
        set figures [dict get $estimate $net]
        set row [list $net [format %.3f [dict get $figures total]] [format %.3f [dict get $figures ground]]]
        foreach layer {metal1 metal2 metal3 metal4} {
            lappend row [format %.2f [expr {[dict exists $lengths $net $layer] ? [dict get $lengths $net $layer] : 0.0}]]
        }
        lappend lines [join $row]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $estimate
}

# Reads a wiring file back: outline {width height} and nets {net {total ground ...}}.
proc hacora::plan::read_wiring {path} {
    set text [hacora::read_text $path "plan: no wiring estimate $path"]
    set result [dict create nets {}]
    set header {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "outline" && [llength $words] == 3} {
            dict set result outline [lrange $words 1 2]
        } elseif {[lindex $words 0] eq "net"} {
            set header [lrange $words 1 end]
        } elseif {[llength $header] && [llength $words] == [llength $header] + 1
                && [string is list $words] && [lsearch -not -regexp [lrange $words 1 end] {^-?[0-9.]+$}] < 0} {
            set figures {}
            foreach key $header value [lrange $words 1 end] {
                dict set figures $key $value
            }
            dict set result nets [lindex $words 0] $figures
        } else {
            error "plan: $path line $number is not understood: '$line'"
        }
    }
    if {![dict exists $result outline] || ![dict size [dict get $result nets]]} {
        error "plan: $path has no outline or no nets"
    }
    return $result
}
