namespace eval hacora::layout {
    variable track_pitch 0.63       ;# metal 3 width 0.33 and spacing 0.3
    variable track_width 0.33
    variable spine_pitch 0.56
    variable stub_width 0.28
    variable channel_margin 0.35
    variable ring_gap 0.6           ;# between the substrate ring and the n-well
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
# A closed ring of segments: horizontal ones along the bottom and the top,
# vertical ones (turned by 270) overlapping them at the corners.
proc hacora::layout::ring {leaf x0 y0 columns rows} {
    set length $units::segment_length
    set width $units::segment_width
    set top [expr {$y0 + $rows * $length - $width}]
    for {set i 0} {$i < $columns} {incr i} {
        place $leaf [expr {$x0 + $i * $length}] $y0
        place $leaf [expr {$x0 + $i * $length}] $top
    }
    for {set j 0} {$j < $rows} {incr j} {
        place $leaf [expr {$x0 + $width}] [expr {$y0 + $j * $length}] 270
        place $leaf [expr {$x0 + $columns * $length}] [expr {$y0 + $j * $length}] 270
    }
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
    variable channel_margin
    variable ring_gap
    variable well_margin

    check_mirror $design
    set pitch $units::pitch
    set rows [dict get $design rows]
    set names [dict keys $rows]
    set count [llength $names]

    # rows, centred on the axis
    set info {}
    set well_row -1
    set index 0
    set widest 0
    foreach name $names {
        set spec [dict get $rows $name]
        set fingers [dict get $spec fingers]
        # fingers stand on a common bottom edge; the row is as tall as its widest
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
            left [expr {-$slots * $pitch / 2.0}] rail [dict get $spec rail] \
            polarity $polarity fingers $fingers]
        set widest [expr {max($widest, $slots * $pitch / 2.0)}]
        incr index
    }
    if {$well_row <= 0} {
        error "layout: the cell needs nfet rows below pfet rows"
    }

    # pins of each channel half; channel k lies below row k
    set channels {}
    for {set k 0} {$k <= $count} {incr k} {
        set lower {}
        set upper {}
        if {$k > 0} {
            set row [dict get $info [lindex $names [expr {$k - 1}]]]
            foreach finger [dict get $row fingers] {
                if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
                set x [expr {[dict get $row left] + ([dict get $finger slot] + 0.5) * $pitch}]
                dict lappend lower [dict get $finger gate] $x
            }
        }
        if {$k < $count} {
            set row [dict get $info [lindex $names $k]]
            set position 0
            foreach net [dict get $row contacts] {
                if {$net ne [dict get $row rail]} {
                    dict lappend upper $net [expr {[dict get $row left] + $position * $pitch}]
                }
                incr position
            }
        }
        lappend channels [dict create lower $lower upper $upper]
    }

    # spines: nets in more than one channel half, and signal ports; a pair
    # net gets one on its own side, any other net one on each side
    set uses {}
    foreach channel $channels {
        foreach half {lower upper} {
            foreach net [dict keys [dict get $channel $half]] {
                dict incr uses $net
            }
        }
    }
    foreach port [dict get $design ports] {
        if {$port ni {vdd vss} && ![dict exists $uses $port]} {
            error "layout: port $port reaches no finger"
        }
    }
    # a pair net has its spine on its own side, any other net one on each
    set needed {}
    foreach net [dict keys $uses] {
        if {[dict get $uses $net] > 1 || $net in [dict get $design ports]} {
            lappend needed $net [partner $design $net]
        }
    }
    set spine_inner [expr {$widest + 0.6 + 0.14}]
    set spines {}
    set column 0
    foreach {left right} [dict get $design mirror] {
        if {$left ni $needed} continue
        set x [expr {$spine_inner + $column * $spine_pitch}]
        dict set spines $left [list [expr {-$x}]]
        dict set spines $right [list $x]
        incr column
    }
    foreach net [lsort [dict keys $uses]] {
        if {[partner $design $net] ne $net || $net ni $needed} continue
        set x [expr {$spine_inner + $column * $spine_pitch}]
        dict set spines $net [list [expr {-$x}] $x]
        incr column
    }
    set spine_outer [expr {$spine_inner + max(0, $column - 1) * $spine_pitch + 0.14}]

    # track levels, each channel half packed on its own
    set levels {}
    set crossings 0
    foreach channel $channels {
        set packed {}
        foreach half {lower upper} {
            dict set packed $half [pack $design [dict get $channel $half] $spines crossings]
        }
        lappend levels $packed
    }

    # heights: bottom ring, then channel and row in turn
    set ring_width $units::segment_width
    set y [expr {$ring_width + 0.5}]
    set row_y {}
    set track_y {}
    set tap_bottom 0
    for {set k 0} {$k <= $count} {incr k} {
        set packed [lindex $levels $k]
        set y [expr {$y + $channel_margin}]
        set tracks {}
        foreach half {lower upper} {
            if {$half eq "upper" && $k == $well_row} {
                set y [expr {$y + 0.5 + $well_margin}]
                set tap_bottom $y
                set y [expr {$y + $ring_width + 0.5}]
            }
            foreach level [dict get $packed $half] {
                foreach item $level {
                    lassign $item net x1 x2
                    dict lappend tracks $half [list $net $x1 $x2 [expr {$y + $track_pitch / 2.0}]]
                }
                set y [expr {$y + $track_pitch}]
            }
        }
        lappend track_y $tracks
        set y [expr {$y + $channel_margin}]
        if {$k < $count} {
            set name [lindex $names $k]
            set y [expr {$y + 0.8}]
            dict set row_y $name $y
            set y [expr {$y + [dict get $info $name width] + $units::gate_top}]
        }
    }
    set tap_top [expr {$y + 0.5}]

    return [dict create names $names info $info spines $spines spine_outer $spine_outer \
        row_y $row_y track_y $track_y well_row $well_row tap_bottom $tap_bottom tap_top $tap_top]
}

# TRACK PACKING
# A net runs from its spine (or spines) to its farthest pin. Tracks share a
# level where metal 3 spacing allows. Each is placed with its mirror image and
# in an order that the mirror does not change, so that a channel and its
# mirror image pack alike. A track that overlaps its own mirror image (a
# crossing pair) takes the level above it, the pair alternating which net
# goes first from one crossing to the next.
proc hacora::layout::pack {design pins spines crossing} {
    upvar 1 $crossing crossings
    set pitch $units::pitch
    set tolerance 1e-6
    set segments {}
    dict for {net xs} $pins {
        if {[dict exists $spines $net]} {
            lappend xs {*}[dict get $spines $net]
        }
        lappend segments [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # by length, then by a name shared with the mirror image
    set keyed {}
    foreach segment $segments {
        lassign $segment net low high
        set image [list [partner $design $net] [expr {-$high}] [expr {-$low}]]
        set names [lsort [list [format "%s %.3f %.3f" {*}$segment] [format "%s %.3f %.3f" {*}$image]]]
        lappend keyed [list [format %.3f [expr {$high - $low}]] [lindex $names 0] $segment $image]
    }
    set keyed [lsort -real -decreasing -index 0 [lsort -index 1 $keyed]]

    set levels {}
    set placed {}
    foreach entry $keyed {
        lassign $entry - - segment image
        if {[contains $placed $segment]} continue
        set group [list $segment]
        set other [find $segments $image]
        if {$other ne "" && $other ne $segment && ![contains $placed $other]} {
            lappend group $other
        }
        set stacked 0
        if {[llength $group] == 2 && [overlaps [lindex $group 0] [lindex $group 1] $pitch]} {
            set stacked 1
            set group [lsort -index 0 $group]
            if {[incr crossings] % 2 == 0} {
                set group [lreverse $group]
            }
            # supply shields above and below, so that both nets see the same neighbours
            set shield [list @shield -1e6 1e6]
            set group [list $shield {*}$group $shield]
        }
        for {set level 0} {1} {incr level} {
            if {$stacked} {
                set fits 1
                set index 0
                foreach member $group {
                    set fits [expr {$fits && [fits $levels [expr {$level + $index}] $member $pitch]}]
                    incr index
                }
            } else {
                set fits 1
                foreach member $group {
                    set fits [expr {$fits && [fits $levels $level $member $pitch]}]
                }
            }
            if {!$fits} continue
            set index 0
            foreach member $group {
                set at [expr {$level + ($stacked ? $index : 0)}]
                while {[llength $levels] <= $at} {
                    lappend levels {}
                }
                lset levels $at [concat [lindex $levels $at] [list $member]]
                incr index
            }
            lappend placed {*}$group
            break
        }
    }
    return $levels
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
    lassign $wanted net low high
    foreach segment $segments {
        lassign $segment name x1 x2
        if {$name eq $net && abs($x1 - $low) < 1e-6 && abs($x2 - $high) < 1e-6} {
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

    set plan [plan $design]
    set pitch $units::pitch
    set names [dict get $plan names]
    set info [dict get $plan info]
    set spines [dict get $plan spines]
    set length $units::segment_length
    set ring_width $units::segment_width

    # n-tap ring and well, centred
    set tap_bottom [dict get $plan tap_bottom]
    set tap_half [round_up [expr {[dict get $plan spine_outer] + 0.6 + $ring_width}] [expr {$length / 2.0}]]
    set tap_columns [expr {int(round(2 * $tap_half / $length))}]
    set tap_rows [expr {int(round([round_up [expr {[dict get $plan tap_top] + $ring_width - $tap_bottom}] $length] / $length))}]
    set tap_top [expr {$tap_bottom + $tap_rows * $length}]
    ring guard_ring_segment_n [expr {-$tap_half}] $tap_bottom $tap_columns $tap_rows
    paint_um nwell [expr {-$tap_half - $well_margin}] [expr {$tap_bottom - $well_margin}] \
        [expr {$tap_half + $well_margin}] [expr {$tap_top + $well_margin}]

    # substrate ring, centred
    set outer_half [round_up [expr {$tap_half + $well_margin + $ring_gap + $ring_width}] [expr {$length / 2.0}]]
    set outer_columns [expr {int(round(2 * $outer_half / $length))}]
    set outer_rows [expr {int(round([round_up [expr {$tap_top + $well_margin + $ring_gap + $ring_width}] $length] / $length))}]
    ring guard_ring_segment_p [expr {-$outer_half}] 0 $outer_columns $outer_rows
    set outer_top [expr {$outer_rows * $length}]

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
        # tap segments that keeps every device near a tap
        set ring_half [expr {$rail eq "vss" ? $outer_half : $tap_half}]
        paint_um metal1 [expr {0.2 - $ring_half}] [expr {$y - 0.69}] [expr {$ring_half - 0.2}] [expr {$y - 0.4}]
        set segments [expr {int(floor(2 * ($ring_half - $ring_width - 0.4) / $length))}]
        set leaf [expr {$rail eq "vss" ? "guard_ring_segment_p" : "guard_ring_segment_n"}]
        for {set i 0} {$i < $segments} {incr i} {
            place $leaf [expr {($i - $segments / 2.0) * $length}] [expr {$y - 0.75}]
        }

        set below [dict get [lindex [dict get $plan track_y] $k] upper]
        set position 0
        foreach net [dict get $row contacts] {
            set x [expr {$left + $position * $pitch}]
            if {$net eq $rail} {
                paint_um metal1 [expr {$x - 0.13}] [expr {$y - 0.69}] [expr {$x + 0.13}] [expr {$y + 0.2}]
            } else {
                set track [track_at $below $net $x]
                via1 $x [expr {$y + 0.16}]
                stub $x [expr {$y + 0.16}] $track
                via2 $x $track
            }
            incr position
        }

        set above [dict get [lindex [dict get $plan track_y] [expr {$k + 1}]] lower]
        foreach finger [dict get $row fingers] {
            if {[units::leaf [dict get $finger kind] role] eq "dummy"} continue
            set x [expr {$left + ([dict get $finger slot] + 0.5) * $pitch}]
            set pad [expr {$y + [units::leaf [dict get $finger kind] width] + $units::gate_pad}]
            set track [track_at $above [dict get $finger gate] $x]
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
        foreach half {lower upper} {
            if {![dict exists $tracks $half]} continue
            foreach track [dict get $tracks $half] {
                lassign $track net x1 x2 y
                set half_width [expr {$track_width / 2.0}]
                if {$net eq "@shield"} {
                    set inside [expr {$k < [dict get $plan well_row] || ($k == [dict get $plan well_row] && $half eq "lower")}]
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

# the level of the track of net that covers x
proc hacora::layout::track_at {tracks net x} {
    foreach track $tracks {
        lassign $track name x1 x2 y
        if {$name eq $net && $x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {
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
