namespace eval hacora::layout {
    variable track_pitch 0.63       ;# metal 3 width 0.33 and spacing 0.3
    variable track_width 0.33
    variable spine_pitch 0.56
    variable stub_width 0.28
    variable spine_clearance 0.42   ;# outermost contact to spine centre: two pad halves and a space
    variable stub_clearance 0.325   ;# track centre to a via 1 pad of another net: pad half and a space
    variable tap_clearance 0.83     ;# gate pads of one row to the bottom of the next, across its tap row
    variable ring_clearance 0.485   ;# spine edge to the ring centre: space, via pad and half the ring
    variable ring_gap 0.13          ;# between the substrate ring and the n-well
    variable well_margin 0.22       ;# n-well beyond the n-tap ring
}

# GEOMETRY HELPERS
proc hacora::layout::box_um {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}]i [expr {round($y1 * 200)}]i \
        [expr {round($x2 * 200)}]i [expr {round($y2 * 200)}]i
}

proc hacora::layout::paint_um {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc hacora::layout::place {leaf x y {orientation ""}} {
    box_um $x $y $x $y
    if {$orientation eq ""} {
        getcell $leaf child 0 0
    } else {
        getcell $leaf $orientation child 0 0
    }
}

proc hacora::layout::via1 {x y} {
    paint_um metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_um metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    paint_um via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hacora::layout::via2 {x y} {
    variable track_width
    paint_um metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_um metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc hacora::layout::stub {x y1 y2} {
    variable stub_width
    set half [expr {$stub_width / 2.0}]
    paint_um metal2 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hacora::layout::round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# RING
# A closed ring of segments, outer size width by height: horizontal ones
# along the bottom and the top, vertical ones (turned by 270) overlapping them
# at the corners. The last segment of a side overlaps the one before it where
# the side is not a whole number of segments.
proc hacora::layout::ring {leaf x0 y0 width height} {
    set length $units::segment_length
    set ring_width $units::segment_width
    set top [expr {$y0 + $height - $ring_width}]
    foreach x [steps $width $length] {
        place $leaf [expr {$x0 + $x}] $y0
        place $leaf [expr {$x0 + $x}] $top
    }
    foreach y [steps $height $length] {
        place $leaf [expr {$x0 + $ring_width}] [expr {$y0 + $y}] 270
        place $leaf [expr {$x0 + $width}] [expr {$y0 + $y}] 270
    }
}

# The least ring side of at least extent whose last segment overlaps the one
# before by nothing or by little enough that their contact cuts stay apart.
proc hacora::layout::ring_extent {extent} {
    set length $units::segment_length
    set whole [expr {floor($extent / $length + 1e-6) * $length}]
    if {$extent - $whole < 1e-6} {
        return $whole
    }
    return [expr {max($extent, $whole + 0.63)}]
}

proc hacora::layout::steps {extent length} {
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
proc hacora::layout::partner {design net} {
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

proc hacora::layout::mirror_sequence {design row} {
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
proc hacora::layout::roles {sequence} {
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

proc hacora::layout::check_mirror {design} {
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
            error "layout: row $name has no mirror image among the rows"
        }
    }
}

# PLAN
# Rows, channels, spines and track levels, in um, before anything is painted.
proc hacora::layout::plan {design} {
    variable track_pitch
    variable spine_pitch
    variable spine_clearance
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
            error "layout: nfet row $name above the pfet rows"
        }
        dict set info $name [dict create width [lindex $widths 0] contacts $contacts \
            left [expr {-$slots * $pitch / 2.0}] half [expr {$slots * $pitch / 2.0}] \
            rail [dict get $spec rail] polarity $polarity fingers $fingers]
        incr index
    }
    if {$well_row <= 0} {
        error "layout: the cell needs nfet rows below pfet rows"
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
            error "layout: port $port reaches no finger"
        }
    }
    set needed {}
    dict for {net range} $span {
        if {[lindex $range 1] > [lindex $range 0] || $net in [dict get $design ports]} {
            lappend needed $net [partner $design $net]
        }
    }
    set spines [place_spines $design $info $names $span $needed]
    set spine_outer 0
    dict for {net xs} $spines {
        foreach x $xs {
            set spine_outer [expr {max($spine_outer, abs($x) + 0.14)}]
        }
    }

    # track levels, one packing for each channel
    set levels {}
    set crossings 0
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
                lassign $item net x1 x2 kind
                lappend tracks [list $net $x1 $x2 $y $kind]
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

    return [dict create names $names info $info spines $spines spine_outer $spine_outer \
        row_y $row_y track_y $track_y well_row $well_row tap_bottom $tap_bottom tap_top $tap_top]
}

# SPINES
# A spine stands clear of every row whose stubs or devices it passes, so a
# spine of a few channels beside narrow rows comes nearer the axis. Spines
# whose channels do not meet share a column. A pair has its left net on the
# left and its right net at the mirror place, any other net a spine on each
# side. Two self-symmetric spines are never neighbours: clk and clkb run the
# whole clocked region together and would couple strongly.
proc hacora::layout::place_spines {design info names span needed} {
    variable spine_pitch
    variable spine_clearance
    set count [llength $names]

    set candidates {}
    foreach {left right} [dict get $design mirror] {
        if {$left ni $needed} continue
        lassign [dict get $span $left] low high
        if {[dict exists $span $right]} {
            lassign [dict get $span $right] other_low other_high
            set low [expr {min($low, $other_low)}]
            set high [expr {max($high, $other_high)}]
        }
        lappend candidates [list $left $right $low $high]
    }
    foreach net [lsort [dict keys $span]] {
        if {[partner $design $net] ne $net || $net ni $needed} continue
        lappend candidates [list $net $net {*}[dict get $span $net]]
    }

    # the rows touched by channels low to high, and the widest of them
    set keyed {}
    foreach candidate $candidates {
        lassign $candidate left right low high
        set half 0
        for {set k [expr {max(0, $low - 1)}]} {$k <= min($high, $count - 1)} {incr k} {
            set half [expr {max($half, [dict get $info [lindex $names $k] half])}]
        }
        lappend keyed [list {*}$candidate [expr {$half + $spine_clearance}]]
    }

    # longest first, each at the innermost free place
    set keyed [lsort -integer -decreasing -command {apply {{a b} {
        expr {([lindex $a 3] - [lindex $a 2]) - ([lindex $b 3] - [lindex $b 2])}
    }}} $keyed]
    set placed {}
    set spines {}
    foreach candidate $keyed {
        lassign $candidate left right low high inner
        set self [expr {$left eq $right}]
        set options [list $inner]
        foreach other $placed {
            lappend options [expr {[lindex $other 0] + $spine_pitch}] [expr {[lindex $other 0] + 2 * $spine_pitch}]
        }
        set best ""
        foreach x [lsort -real $options] {
            if {$x < $inner - 1e-6} continue
            set free 1
            foreach other $placed {
                lassign $other other_x other_low other_high other_self
                if {$low > $other_high || $other_low > $high} continue
                set gap [expr {abs($x - $other_x)}]
                if {$gap < $spine_pitch - 1e-6 || ($self && $other_self && $gap < 2 * $spine_pitch - 1e-6)} {
                    set free 0
                    break
                }
            }
            if {$free} {
                set best $x
                break
            }
        }
        lappend placed [list $best $low $high $self]
        if {$self} {
            dict set spines $left [list [expr {-$best}] $best]
        } else {
            dict set spines $left [list [expr {-$best}]]
            dict set spines $right [list $best]
        }
    }
    return $spines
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
proc hacora::layout::pack {design pins spines crossing} {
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
            error "layout: no level order suits the tracks [lindex $result 1]"
        }
        set crossings $start
    }
}

proc hacora::layout::pack_once {design pins spines split crossing} {
    upvar 1 $crossing crossings
    set pitch $units::pitch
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
            lappend segments [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $kind]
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
            if {[incr crossings] % 2 == 0} {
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
proc hacora::layout::settle {design pins levels group stacked pitch apart} {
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
proc hacora::layout::admit {design pins trialName group offsets start pitch share apart} {
    upvar 1 $trialName trial
    set wanted {}
    foreach member $group offset $offsets {
        set level [expr {$start + $offset}]
        if {$share && ![fits $trial $level $member $pitch]} {
            return 0
        }
        if {$apart && [self_symmetric $design $member]} {
            foreach side {-1 1} {
                foreach item [lindex $trial [expr {$level + $side}]] {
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
    foreach items $trial {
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
        lset trial $at [concat [lindex $trial $at] [list $member]]
    }
    return 1
}

proc hacora::layout::self_symmetric {design segment} {
    set net [lindex $segment 0]
    return [expr {$net ne "@shield" && [partner $design $net] eq $net}]
}

# Whether tracks at these levels keep every gate stub of the one below every
# nearby contact stub of the other.
proc hacora::layout::in_order {pins first first_level second second_level} {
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
proc hacora::layout::near {xs others {same 0}} {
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

proc hacora::layout::overlaps {first second pitch} {
    lassign $first - a1 a2
    lassign $second - b1 b2
    return [expr {$a1 < $b2 + $pitch - 1e-6 && $a2 > $b1 - $pitch + 1e-6}]
}

proc hacora::layout::fits {levels level segment pitch} {
    foreach item [lindex $levels $level] {
        if {[overlaps $item $segment $pitch]} {
            return 0
        }
    }
    return 1
}

proc hacora::layout::find {segments wanted} {
    lassign $wanted net low high kind
    foreach segment $segments {
        lassign $segment name x1 x2 part
        if {$name eq $net && $part eq $kind && abs($x1 - $low) < 1e-6 && abs($x2 - $high) < 1e-6} {
            return $segment
        }
    }
    return ""
}

proc hacora::layout::contains {segments segment} {
    return [expr {[find $segments $segment] ne ""}]
}

# DRAW
proc hacora::layout::draw {design} {
    variable track_width
    variable well_margin
    variable ring_gap
    variable ring_clearance

    set plan [plan $design]
    set pitch $units::pitch
    set names [dict get $plan names]
    set info [dict get $plan info]
    set spines [dict get $plan spines]
    set length $units::segment_length
    set ring_width $units::segment_width

    # n-tap ring and well, centred
    set tap_bottom [dict get $plan tap_bottom]
    set tap_half [expr {[ring_extent [expr {2 * [round_up [expr {[dict get $plan spine_outer] + $ring_clearance + $ring_width / 2.0}] 0.01]}]] / 2.0}]
    set tap_top [expr {$tap_bottom + [ring_extent [round_up [expr {max([dict get $plan tap_top], $tap_bottom + $length) - $tap_bottom}] 0.01]]}]
    ring guard_ring_segment_n [expr {-$tap_half}] $tap_bottom [expr {2 * $tap_half}] [expr {$tap_top - $tap_bottom}]
    paint_um nwell [expr {-$tap_half - $well_margin}] [expr {$tap_bottom - $well_margin}] \
        [expr {$tap_half + $well_margin}] [expr {$tap_top + $well_margin}]

    # substrate ring, centred
    set outer_half [expr {[ring_extent [expr {2 * ($tap_half + $well_margin + $ring_gap + $ring_width)}]] / 2.0}]
    set outer_top [ring_extent [expr {$tap_top + $well_margin + $ring_gap + $ring_width}]]
    ring guard_ring_segment_p [expr {-$outer_half}] 0 [expr {2 * $outer_half}] $outer_top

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
            if {[dict get $finger mirrored]} {
                place [dict get $finger kind] [expr {$x + $pitch}] $y h
            } else {
                place [dict get $finger kind] $x $y
            }
        }

        # rail under the row, out to the ring on both sides, over a row of
        # tap segments that keeps every device near a tap; the first pfet row
        # stands on the bottom of the n-tap ring instead
        set ring_half [expr {$rail eq "vss" ? $outer_half : $tap_half}]
        paint_um metal1 [expr {0.2 - $ring_half}] [expr {$y - 0.69}] [expr {$ring_half - 0.2}] [expr {$y - 0.4}]
        set segments [expr {int(floor(2 * ($ring_half - $ring_width - 0.4) / $length))}]
        if {$k == [dict get $plan well_row]} {
            set segments 0
        }
        set leaf [expr {$rail eq "vss" ? "guard_ring_segment_p" : "guard_ring_segment_n"}]
        for {set i 0} {$i < $segments} {incr i} {
            place $leaf [expr {($i - $segments / 2.0) * $length}] [expr {$y - 0.75}]
        }

        set below [lindex [dict get $plan track_y] $k]
        set position 0
        foreach net [dict get $row contacts] {
            set x [expr {$left + $position * $pitch}]
            if {$net eq $rail} {
                paint_um metal1 [expr {$x - 0.13}] [expr {$y - 0.69}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            } else {
                set track [track_at $below $net $x contacts]
                via1 $x [expr {$y + 0.16}]
                stub $x [expr {$y + 0.16}] $track
                via2 $x $track
            }
            incr position
        }

        set above [lindex [dict get $plan track_y] [expr {$k + 1}]]
        foreach finger [dict get $row fingers] {
            if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
            set x [expr {$left + ([dict get $finger slot] + 0.5) * $pitch}]
            set pad [expr {$y + [units::leaf [dict get $finger kind] width] + $units::gate_pad}]
            set track [track_at $above [dict get $finger gate] $x gates]
            via1 $x $pad
            stub $x $pad $track
            via2 $x $track
        }
    }

    # tracks, with a via to each spine they reach
    set reach {}
    set k -1
    foreach tracks [dict get $plan track_y] {
        incr k
        foreach track $tracks {
            lassign $track net x1 x2 y
            set half_width [expr {$track_width / 2.0}]
            if {$net eq "@shield"} {
                set inside [expr {$k <= [dict get $plan well_row]}]
                set edge [expr {($inside ? $outer_half : $tap_half) - $ring_width / 2.0}]
                paint_um metal3 [expr {-$edge - $half_width}] [expr {$y - $half_width}] \
                    [expr {$edge + $half_width}] [expr {$y + $half_width}]
                foreach x [list [expr {-$edge}] $edge] {
                    via2 $x $y
                    via1 $x $y
                }
                continue
            }
            paint_um metal3 [expr {$x1 - $half_width}] [expr {$y - $half_width}] \
                [expr {$x2 + $half_width}] [expr {$y + $half_width}]
            if {[dict exists $spines $net]} {
                foreach x [dict get $spines $net] {
                    if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
                        via2 $x $y
                        dict lappend reach [list $net $x] $y
                    }
                }
            }
        }
    }

    # spines and port labels
    dict for {net xs} $spines {
        foreach x $xs {
            if {![dict exists $reach [list $net $x]]} {
                error "layout: the spine of $net at x = $x reaches no track"
            }
            set ys [dict get $reach [list $net $x]]
            stub $x [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
        }
    }
    set number 1
    foreach port [dict get $design ports] {
        if {$port eq "vss"} {
            box_um [expr {-$outer_half}] 0.06 $outer_half 0.35
            label vss c metal1
        } elseif {$port eq "vdd"} {
            box_um [expr {-$tap_half}] [expr {$tap_bottom + 0.06}] $tap_half [expr {$tap_bottom + 0.35}]
            label vdd c metal1
        } else {
            set x [lindex [dict get $spines $port] 0]
            set ys [dict get $reach [list $port $x]]
            box_um [expr {$x - 0.14}] [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] \
                [expr {$x + 0.14}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
            label $port c metal2
        }
        port make $number
        incr number
    }
    return [dict create width [expr {2 * $outer_half}] height $outer_top]
}

# the level of the track of net that covers x and serves pins of this kind
proc hacora::layout::track_at {tracks net x kind} {
    foreach track $tracks {
        lassign $track name x1 x2 y part
        if {$name eq $net && $part in [list both $kind] && $x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
            return $y
        }
    }
    error "layout: no track of $net reaches x = $x"
}

# ENTRY
# Writes build/layout/CELL.mag, build/gds/CELL.gds and build/lef/CELL.lef.
proc hacora::layout::build {cell root} {
    set design [hacora::read_design $cell]
    addpath [file join $root cells]
    drc off
    snap internal
    load $cell -silent
    cellname rename $cell $cell
    set size [draw $design]
    select top cell
    file mkdir [file join $root build layout] [file join $root build gds] [file join $root build lef]
    # a save to a path renames the cell, so save from inside the folder
    set here [pwd]
    cd [file join $root build layout]
    save $cell
    cd $here

    # leaves are found through the search path (signoff's mag_path), not a fixed folder
    set path [file join $root build layout $cell.mag]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list " [file join $root cells]\n" "\n"] $text]
    close $channel
    gds write [file join $root build gds $cell.gds]
    lef write [file join $root build lef $cell.lef]
    return $size
}
